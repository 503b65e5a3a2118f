Ovaret centre response to photocurrent modulation
.param iph=1n
.include spice/core.spice
.include benches/biases.inc
Vdd vdd 0 {vdd}

* photodiode with a 1% modulation
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iph pd 0 dc {iph} ac {0.01*iph}

* photoreceptor, core and its rectifier load
Xpr pd vlog bpr vdd 0 photoreceptor
Xcore vlog iopl nl nr btauh bout btauc bsur bdiff vdd 0 core
Xrect iopl irect brect vdd 0 rectifier
Virect vdd irect 0
Ibpr bpr 0 {ipr}
Ibtauh btauh 0 {itau_h}
Ibout vdd bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Ibrect brect 0 {irect_bias}

.include benches/neighbours.inc

.control
ac dec 40 1 100k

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

* Keep the response for the datasheet
wrdata center_ac.dat centre
.endc
.end
