* Neighbour pixels

* Neighbours
* Each neighbour is a photoreceptor and core of its own under steady light.
* Its near surround port abuts the channel's, so each link is two diffusers in series.
XDleft 0 pdl sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iphl pdl 0 {iph}
Xprl pdl vlogl bprl vdd 0 photoreceptor
Xcorel vlogl ioplL farl nl btauhl boutl btaucl bsurl bdiffl vdd 0 core
Xrectl ioplL irectl brectl vdd 0 rectifier
Vrectl vdd irectl 0
Ibprl bprl 0 {ipr}
Ibtauhl btauhl 0 {itau_h}
Iboutl vdd boutl {iout}
Ibtaucl btaucl 0 {itau_c}
Ibsurl bsurl 0 {isur}
Ibdiffl vdd bdiffl {idiff}
Ibrectl brectl 0 {irect_bias}

XDright 0 pdr sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iphr pdr 0 {iph}
Xprr pdr vlogr bprr vdd 0 photoreceptor
Xcorer vlogr ioplR nr farr btauhr boutr btaucr bsurr bdiffr vdd 0 core
Xrectr ioplR irectr brectr vdd 0 rectifier
Vrectr vdd irectr 0
Ibprr bprr 0 {ipr}
Ibtauhr btauhr 0 {itau_h}
Iboutr vdd boutr {iout}
Ibtaucr btaucr 0 {itau_c}
Ibsurr bsurr 0 {isur}
Ibdiffr vdd bdiffr {idiff}
Ibrectr brectr 0 {irect_bias}
