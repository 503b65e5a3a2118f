Ovaret input-referred contrast noise estimate from .noise
.param iph=1n
.include spice/core.spice
.include benches/biases.inc
Vdd vdd 0 {vdd}

* Photodiode
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iph pd 0 dc {iph} ac 1

* Photoreceptor, core and the rectifier that holds iopl
Xpr pd vlog bpr vdd 0 photoreceptor
Xcore vlog iopl_core nl nr btauh bout btauc bsur bdiff vdd 0 core
Viopl iopl_core iopl 0
Xrect iopl irect brect vdd 0 rectifier
Virect vdd irect 0
Ibpr bpr 0 {ipr}
Ibtauh btauh 0 {itau_h}
Ibout vdd bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Ibrect brect 0 {irect_bias}
Cnl nl vdd 100f
Cnr nr vdd 100f
Cw_vlog vlog vdd 20f

* Membrane view of iopl
* iopl is turned into 1 V per pA and low-passed at the membrane's 0.1 ms. The
* resistor's own noise is 0.13 fA/rtHz in those units, far below the channel's.
Hview view 0 Viopl 1e12
Rview view membrane 1meg
Cview membrane 0 100p

* ngspice's KLU solver breaks .noise, so this bench uses the sparse solver
.options sparse
.control
* Device noise of the channel
* ngspice's devices are silent in transient, so this is an estimate from .noise
* only, over 1 Hz to 100 kHz. The value is kept in a variable because the
* next analysis leaves this plot behind.
noise v(membrane) Iph dec 20 1 100k
setplot noise2
let device_pa = onoise_total
set device_pa = "$&device_pa"

* Transfer from photocurrent to the membrane view
* A 1% contrast at 300 Hz is a 10 pA modulation at 1 nA.
ac dec 20 1 100k
let gain = mag(v(membrane))
let f = real(frequency)
let n = length(f)
let at300 = vecmin(abs(f - 300))
let near = abs(f - 300) le at300
let gain300 = vecmax(gain * near)
let signal_pa = 0.01 * @iph[dc] * gain300

* Shot noise of the photocurrent
* The current source is noiseless, so 2 q I_ph is added through the transfer.
let df = f[1,n-1] - f[0,n-2]
let g2 = gain[1,n-1] * gain[1,n-1]
let shot_pa = sqrt(2 * 1.602e-19 * @iph[dc] * mean(g2 * df) * (n - 1))

* Report
let device_pa = $device_pa
let total_pa = sqrt(device_pa * device_pa + shot_pa * shot_pa)
let contrast_noise_pct = total_pa / signal_pa
echo "signal_1pct_pa = $&signal_pa"
echo "device_noise_pa = $&device_pa"
echo "shot_noise_pa = $&shot_pa"
echo "contrast_noise_pct = $&contrast_noise_pct"
.endc
.end
