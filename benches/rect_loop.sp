Ovaret rectifier input loop gain
.include benches/biases.inc
Vdd vdd 0 {vdd}

* Copy under test, fed as the core feeds it
Iin 0 iopl dc {iin}
Itest 0 iopl dc 0 ac 1
Ciopl iopl 0 30f
Xrect iopl irect ibias vdd 0 rectifier
Ibias ibias 0 {irect_bias}
XMload irect irect vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6

* Copy with the follower gates held
* The loop is not cut: the same test current goes into iopl of both copies,
* and 1 F on the inner nodes gp and gn gives T = Z(iopl, held) / Z(iopl, free) - 1.
Iin_held 0 iopl_held dc {iin}
Itest_held 0 iopl_held dc 0 ac 1
Ciopl_held iopl_held 0 30f
Xheld iopl_held irect_held ibias_held vdd 0 rectifier
Ibias_held ibias_held 0 {irect_bias}
XMload_held irect_held irect_held vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.6 ps=4.6
Chold_p xheld.gp 0 1
Chold_n xheld.gn 0 1

.control
ac dec 50 0.1 1g
let loop = v(iopl_held)/v(iopl) - 1
.endc
.include benches/loop_margin.inc
.end
