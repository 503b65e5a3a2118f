Ovaret highpass follower loops, open-loop gain
.include benches/biases.inc
Vdd vdd 0 {vdd}

* photoreceptor output diode at the mean light
XMpd vlog vlog vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
Iph vlog 0 {iph}
Cvlog vlog vdd 150f

* device under test and its biases
Xdut vlog vt ibtau ibout vdd 0 highpass
Itau ibtau 0 {itau_h}
Iout vdd ibout {iout}
Cvt vt vdd 100f

.include benches/loop_measure.inc
.end
