Ovaret low-pass pair response to steps of I_T
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/biases.inc
.param it=150p ratio=1.69 ton=2m toff=10m
Vdd vdd 0 {vdd}

* Bench I_T into a copy of the highpass output diode, buffered onto vt
* The buffer keeps the pole of vt out of this deck, because the highpass
* deck already sees it.
XMvt vt_bench vt_bench vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2
Ivt vt_bench 0 pwl(0 {it} {ton} {it} {ton+10u} {it*ratio} {toff} {it*ratio} {toff+10u} {it})
Evt vt 0 vt_bench 0 1

* Pair under test, its rectifier load through a probe
Xdut vt iopl nl nr btauc bsur bdiff vdd 0 lowpass_pair
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Vprobe iopl iopl_rect 0
Cw_iopl iopl 0 5f
Xrect iopl_rect irect brect vdd 0 rectifier
Ibrect brect 0 {irect_bias}
Virect vdd irect 0

* Neighbour pairs in steady light
* Each abuts one surround port, so each link is four diffusers in series.
XMvtl vtl vtl vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2
Ivtl vtl 0 {it}
Xleft vtl ioplL farl nl btaucl bsurl bdiffl vdd 0 lowpass_pair
Ibtaucl btaucl 0 {itau_c}
Ibsurl bsurl 0 {isur}
Ibdiffl vdd bdiffl {idiff}
Xrectl ioplL irectl brectl vdd 0 rectifier
Ibrectl brectl 0 {irect_bias}
Vrectl vdd irectl 0
Cfarl farl vdd 100f
XMvtr vtr vtr vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2
Ivtr vtr 0 {it}
Xright vtr ioplR nr farr btaucr bsurr bdiffr vdd 0 lowpass_pair
Ibtaucr btaucr 0 {itau_c}
Ibsurr bsurr 0 {isur}
Ibdiffr vdd bdiffr {idiff}
Xrectr ioplR irectr brectr vdd 0 rectifier
Ibrectr brectr 0 {irect_bias}
Vrectr vdd irectr 0
Cfarr farr vdd 100f

* Replica of the centre output device
* Its gate follows vc through a buffer, and its drain sits where the output
* cascode holds the real one.
Ecentre gate_c vdd xdut.vc vdd 1
XMcentre drain_c gate_c vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129
Vcentre drain_c 0 {vdd-0.2}

.control
save i(vprobe) i(vcentre)
tran 5u 18m
let iopl = i(vprobe)
let centre = i(vcentre)
wrdata lowpass_pair.dat iopl centre
.endc
.end
