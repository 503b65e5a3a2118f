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

.control
* Take the offset from a long transient, because the tau cells settle in
* milliseconds and a failed operating point would pass silently.
save i(vprobe) v(xcore.xlowpass.vc) v(xcore.xlowpass.vs)
tran 10u 30m
let n = length(time)
let tail = time gt 25m
let count = mean(tail) * n
if count < 10
  echo "error: the transient did not reach 25 ms"
  quit 1
end
* The centre current is I_b by design: its output pair matches the highpass
* output diode, so the offset is given in percent of the bench's I_b.
let offset = mean(i(vprobe) * tail) * n / count
let offset_pct = 100 * offset / 1e-9
let dv = mean((v(xcore.xlowpass.vs) - v(xcore.xlowpass.vc)) * tail) * n / count
let vs_minus_vc_mv = 1e3 * dv
echo "offset_pct = $&offset_pct"
echo "vs_minus_vc_mv = $&vs_minus_vc_mv"
.endc
.end
