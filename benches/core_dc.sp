Ovaret core offset under steady light
.param iph=1n
.include spice/core.spice
.include benches/biases.inc
Vdd vdd 0 {vdd}

* channel photoreceptor and core, rectifier load through a current probe
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Iph pd 0 {iph}
Xpr pd vlog bpr vdd 0 photoreceptor
Xcore vlog iopl nl nr btauh bout btauc bsur bdiff vdd 0 core
Vprobe iopl iopl_rect 0
Xrect iopl_rect irect brect vdd 0 rectifier
Virect vdd irect 0
Ibpr bpr 0 {ipr}
Ibtauh btauh 0 {itau_h}
Ibout vdd bout {iout}
Ibtauc btauc 0 {itau_c}
Ibsur bsur 0 {isur}
Ibdiff vdd bdiff {idiff}
Ibrect brect 0 {irect_bias}

.include benches/neighbours.inc

* Centre current replica
* A bench copy of the centre output device on the same gate voltage reads I_C,
* because the deck cannot probe a device inside the core. Its drain sits where
* the output cascode holds the real one.
Ecentre gate_c vdd xcore.xlowpass.vc vdd 1
XMcentre drain_c gate_c vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=6.4 ad=18.6 as=18.6 pd=129 ps=129
Vcentre drain_c 0 {vdd-0.2}

.control
* Take the offset from a long transient, because the tau cells settle in
* milliseconds and a failed operating point would pass silently.
save i(vprobe) i(vcentre) v(xcore.xlowpass.vc) v(xcore.xlowpass.vs) v(xcore.xlowpass.nc) v(xcore.xlowpass.ns) v(bpr) v(btauh) v(btauc) v(bsur) v(brect) v(bout) v(bdiff) v(vdd)
tran 10u 30m
let n = length(time)
let tail = time gt 25m
let count = mean(tail) * n
if count < 10
  echo "error: the transient did not reach 25 ms"
  quit 1
end
* Give the offset in percent of the measured centre current
let offset = mean(i(vprobe) * tail) * n / count
let centre_na = 1e9 * mean(i(vcentre) * tail) * n / count
if centre_na <= 0.05
  echo "error: no centre current"
  quit 1
end
let offset_pct = 100 * offset / (1e-9 * centre_na)
let dv = mean((v(xcore.xlowpass.vs) - v(xcore.xlowpass.vc)) * tail) * n / count
let vs_minus_vc_mv = 1e3 * dv
echo "offset_pct = $&offset_pct"
echo "vs_minus_vc_mv = $&vs_minus_vc_mv"
echo "centre_na = $&centre_na"

* Headroom of the bench bias ports
* A real current sink needs its node well above VSS, and a real source needs
* its node well below VDD.
let last = n - 1
let sunk = vector(5)
let sunk[0] = v(bpr)[last]
let sunk[1] = v(btauh)[last]
let sunk[2] = v(btauc)[last]
let sunk[3] = v(bsur)[last]
let sunk[4] = v(brect)[last]
let sink_headroom_v = vecmin(sunk)
let sourced = vector(2)
let sourced[0] = v(vdd)[last] - v(bout)[last]
let sourced[1] = v(vdd)[last] - v(bdiff)[last]
let source_headroom_v = vecmin(sourced)
echo "sink_headroom_v = $&sink_headroom_v"
echo "source_headroom_v = $&source_headroom_v"

* Drain headroom of the output pair
* The small output cascodes sit on the centre tau bias, so they set how far
* below VDD the drains of the output pair stay.
let drains = vector(2)
let drains[0] = v(vdd)[last] - v(xcore.xlowpass.nc)[last]
let drains[1] = v(vdd)[last] - v(xcore.xlowpass.ns)[last]
let output_headroom_v = vecmin(drains)
echo "output_headroom_v = $&output_headroom_v"
.endc
.end
