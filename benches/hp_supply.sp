Ovaret highpass output against a 20 mV supply rise
.param iph=1n rise=0
.include benches/biases.inc
Vdd vdd 0 {vdd+rise}

* photoreceptor output diode at the mean light
XMpd vlog vlog vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.6 ps=24.6
Iph vlog 0 {iph}

* device under test and its biases
Xdut vlog vt ibtau ibout vdd 0 highpass
Itau ibtau 0 {itau_h}
Iout vdd ibout {iout}

* VDD-referenced load on vt
* A copy of the centre output device with its drain held a fixed 0.7 V below VDD, so
* that only vt moves its current.
XMload load vt vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129
Vload vdd load 0.7

.control
save i(vload)

* Operating points at VDD and 20 mV above it
* The first plot is left behind by the second op, so its value is kept in a variable.
op
let before = abs(i(vload))
set before = $&before
alterparam rise = 0.02
reset
op
let after = abs(i(vload))
let before = $before

* Report
let load_na = 1e9 * before
let supply_shift_pct = 100 * abs(after / before - 1)
echo "load_na = $&load_na"
echo "supply_shift_pct = $&supply_shift_pct"
.endc
.end
