* Channel built from its blocks with a probe on the rectifier output
Vchannel vdd vdd_ch 0
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Xpr pd vlog bpr vdd_ch 0 photoreceptor
Xcore vlog iopl nl nr btauh bout btauc bsur bdiff vdd_ch 0 core
Xrect iopl irect brect vdd_ch 0 rectifier
Vprobe irect_in irect 0
Xneuron irect_in spike reset_a btaum bthr vdd_ch 0 neuron
Cw_vlog vlog vdd_ch 20f
Cw_iopl iopl 0 5f
Cw_irect irect 0 5f
.include benches/channel_biases.inc
