Ovaret core centre response, core alone
.param iph=1n
.include spice/core.spice
.include spice/rectifier.spice
.include benches/biases.inc
Vdd vdd 0 {vdd}

* Drive vlog as the photoreceptor does
* The photoreceptor returns the photocurrent through its W/L 10 output diode,
* so vlog sees that diode's conductance and its wire to the core.
XMpd vlog vlog vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=1.2 ad=3.48 as=3.48 pd=24.6 ps=24.6
Iph vlog 0 dc {iph} ac {0.01*iph}
Cw_vlog vlog vdd 20f

* Core, its biases and the rectifier load
Xcore vlog iopl nl nr btauh bout btauc bsur bdiff vdd 0 core
Xrect iopl irect brect vdd 0 rectifier
Virect vdd irect 0
Ibtauh btauh 0 {itau_h}
Ibout vdd bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Ibrect brect 0 {irect_bias}

* Hold the neighbour ports as abutting pixels at the same light would
Cnl nl vdd 100f
Cnr nr vdd 100f

.control
ac dec 40 1 100k

* Find the peak of the centre state
* The centre current is the output pMOS's exponential of vc, so its
* small-signal peak is the peak of vc.
let centre = mag(v(xcore.xlowpass.vc))
let peak = vecmax(centre)
let at_peak = centre ge 0.999999 * peak
let peak_hz = vecmax(real(frequency) * at_peak)
let first_hz = real(frequency[0])
let last_hz = real(frequency[length(frequency)-1])
if peak_hz <= first_hz
  echo "error: the centre response peaks at the low end of the sweep"
  quit 1
end
if peak_hz >= last_hz
  echo "error: the centre response peaks at the high end of the sweep"
  quit 1
end
echo "peak_hz = $&peak_hz"
.endc
.end
