Ovaret highpass follower loops, open-loop gain
.include benches/biases.inc
Vdd vdd 0 {vdd}

* photoreceptor output diode at the mean light
XMpd vlog vlog vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.6 ps=24.6
Iph vlog 0 {iph}
Cvlog vlog vdd 150f

* device under test and its biases
Xdut vlog vt ibtau ibout vdd 0 highpass
Itau ibtau 0 {itau_h}
Iout vdd ibout {iout}
Cvt vt vdd 100f

.include benches/loop_measure.inc
.end
