Ovaret centre follower loop, open-loop gain
.include benches/biases.inc
Vdd vdd 0 {vdd}

* highpass output diode at I_b
XMvt vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129
Ivt vt 0 {iout}

* device under test and its biases
Xdut vt iopl sl sr ibtau ibsur ibdiff vdd 0 lowpass_pair
Itau ibtau 0 {itau_c}
Isur ibsur 0 {isur}
Idiff vdd ibdiff {idiff}
Viopl iopl 0 0.7

.include benches/loop_measure.inc
.end
