Ovaret low-pass pair against a 20 mV supply rise
.param rise=0
.include benches/biases.inc
Vdd vdd 0 {vdd+rise}

* highpass output diode at I_b
XMvt vt vt vdd vdd sky130_fd_pr__pfet_01v8 W=12.8 L=6.4 ad=3.7 as=3.7 pd=26.2 ps=26.2
Ivt vt 0 {iout}

* device under test, its biases and the rectifier's input level
Xdut vt iopl sl sr ibtau ibsur ibdiff vdd 0 lowpass_pair
Itau ibtau 0 {itau_c}
Isur ibsur 0 {isur}
Idiff vdd ibdiff {idiff}
Viopl iopl 0 0.7
Csl sl vdd 100f
Csr sr vdd 100f

* Centre current replica
* A bench copy of the centre output device on the same gate voltage, its drain a
* fixed 0.7 V below VDD, reads I_C without probing inside the cell.
Ecentre gate_c vdd xdut.vc vdd 1
XMcentre load gate_c vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129
Vload vdd load 0.7

.control
save i(vload) i(viopl)

* Operating points at VDD and 20 mV above it
op
let centre = abs(i(vload))
let output = i(viopl)
set centre = $&centre
set output = $&output
alterparam rise = 0.02
reset
op
let centre_after = abs(i(vload))
let output_after = i(viopl)
let centre = $centre
let output = $output

* Report
let centre_na = 1e9 * centre
let supply_shift_pct = 100 * abs(centre_after / centre - 1)
let output_shift_pct = 100 * abs(output_after - output) / centre
echo "centre_na = $&centre_na"
echo "supply_shift_pct = $&supply_shift_pct"
echo "output_shift_pct = $&output_shift_pct"
.endc
.end
