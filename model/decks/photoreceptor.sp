Ovaret photoreceptor response at 1 nA
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include spice/core.spice
.include benches/biases.inc
.param iph=1n
Vdd vdd 0 {vdd}

* Photodiode and photoreceptor
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iph pd 0 dc {iph} ac 1
Xpr pd vlog bpr vdd 0 photoreceptor
Ibpr bpr 0 {ipr}
Cw_vlog vlog vdd 20f

* Core as the load on vlog
Xcore vlog iopl nl nr btauh bout btauc bsur bdiff vdd 0 core
Ibtauh btauh 0 {itau_h}
Ibout vdd bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Viopl iopl 0 0.6
Cnl nl vdd 100f
Cnr nr vdd 100f

.control
save vlog
ac dec 20 10 10meg
let gain = abs(v(vlog))
wrdata photoreceptor.dat gain
.endc
.end
