Ovaret centre follower loop, open-loop gain
.include benches/biases.inc
Vdd vdd 0 {vdd}

* highpass output diode at I_b
XMvt vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2
Ivt vt 0 {iout}

* device under test and its biases
Xdut vt iopl sl sr ibtau ibsur ibdiff vdd 0 lowpass_pair
Itau ibtau 0 {itau_c}
Isur ibsur 0 {isur}
Idiff vdd ibdiff {idiff}
Viopl iopl 0 0.7

.include benches/loop_measure.inc
.end
