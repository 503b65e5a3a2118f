Ovaret power-up from a dead supply
.param iph=1n contrast=0.3 tramp=10u thold=50m
.param tstep={thold+10m} tstop={thold+12m}
.csparam tramp={tramp}
.csparam thold={thold}
.csparam tstep={tstep}
.csparam tstop={tstop}
.include spice/core.spice
.include spice/channel.spice
.include benches/biases.inc

* Supply from 0 V through its source resistance
Vramp vsource 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Rsupply vsource vdd 10

* Light, steady from the start, then the step
Iph pd 0 dc {iph} pwl(0 {iph} {tstep} {iph} {tstep+10u} {iph*(1+contrast)})

* Channel
Vchannel vdd vdd_ch 0
XDpd 0 pd sky130_fd_pr__diode_pw2nd_05v5 area=100 perim=40
Xchannel pd spike reset_a nl nr bpr btauh bout btauc bsur bdiff brect btaum bthr vdd_ch 0 channel

* Neighbour ports
* Each port sees the chain capacitance of an abutting pixel.
Cnl nl vdd 100f
Cnr nr vdd 100f

* Bias currents, ramping with the supply
Ibpr bpr 0 dc {ipr} pwl(0 0 {tramp} {ipr})
Ibtauh btauh 0 dc {itau_h} pwl(0 0 {tramp} {itau_h})
Ibout vdd_ch bout dc {iout} pwl(0 0 {tramp} {iout})
Ibtauc btauc 0 dc {itau_c} pwl(0 0 {tramp} {itau_c})
Ibsur bsur 0 dc {isur} pwl(0 0 {tramp} {isur})
Ibdiff vdd_ch bdiff dc {idiff} pwl(0 0 {tramp} {idiff})
Ibrect brect 0 dc {irect_bias} pwl(0 0 {tramp} {irect_bias})
Ibtaum btaum 0 dc {itau_m} pwl(0 0 {tramp} {itau_m})
Ibthr vdd_ch bthr dc {ithr} pwl(0 0 {tramp} {ithr})

* Controller
* Its one loading edge comes once the supply is up.
.include benches/aer_harness.inc
.param trst={thold} tload={tramp+20u}

.control
save v(req_a) v(reset_a) v(vdd) v(xchannel.xcore.vt) v(xchannel.xcore.xlowpass.vs)

* Find the operating point under the same light
* The sources take their dc values here, with the supply and biases up and the
* controller in reset. The transient below starts from every node at 0 V (uic)
* and from each source's waveform at time zero, so this solution does not
* enter it.
op
let vt_op = v(xchannel.xcore.vt)
let vs_op = v(xchannel.xcore.xlowpass.vs)
let vt_op_below_vdd = v(vdd) - vt_op
set vt_op = "$&vt_op"
set vt_op_below_vdd = "$&vt_op_below_vdd"
set vs_op = "$&vs_op"
echo "operating point: vt $vt_op V, vs $vs_op V"

tran 2u $&tstop 0 2u uic
let n = length(time)
if vecmax(time) < tstop - 1u
  echo "error: the transient stopped early"
  quit 1
end

* Check that the controller held the neuron empty
let held = (time gt tramp + 0.1m) * (time lt thold - 0.1m)
let reset_held = vecmin(v(reset_a) + 10 * (1 - held))
if reset_held < 0.9
  echo "error: reset is not held while rst_n is low"
  quit 1
end

* Check for a dead highpass
* A highpass without current leaves vt flat near VDD, which would read as
* settled, so then no other figure is printed and its rows fail with no value.
let last_hold = (time gt thold - 0.1m) * (time le thold)
let vt_release = mean(v(xchannel.xcore.vt) * last_hold) / mean(last_hold)
let vdd_release = mean(v(vdd) * last_hold) / mean(last_hold)
let vt_below_vdd = vdd_release - vt_release
echo "vt_below_vdd = $&vt_below_vdd"
if vt_below_vdd < 0.2
  echo "vt is within 0.2 V of VDD at the release, so the highpass carries no current"
else

  * Settling of vt and of the surround
  * Each is held against its operating point and timed from the start of the
  * ramp. A node still off at the step reads the step's time, which is then
  * only a lower bound.
  if $vt_op_below_vdd < 0.2
    echo "error: the operating point has vt within 0.2 V of VDD, so it cannot serve as the settled level"
    quit 1
  end
  let before_step = time le tstep
  let vt_off = abs(v(xchannel.xcore.vt) - $vt_op) gt 1m
  let settle_ms = 1e3 * vecmax(time * vt_off * before_step)
  let vs_off = abs(v(xchannel.xcore.xlowpass.vs) - $vs_op) gt 1m
  let surround_settle_ms = 1e3 * vecmax(time * vs_off * before_step)
  echo "settle_ms = $&settle_ms"
  echo "surround_settle_ms = $&surround_settle_ms"
  if surround_settle_ms ge 1e3 * vecmax(time * before_step)
    echo "the surround is still more than 1 mV from its operating point at the step"
  end
  let vs_release = mean(v(xchannel.xcore.xlowpass.vs) * last_hold) / mean(last_hold)
  let surround_release_mv = 1e3 * (vs_release - $vs_op)
  echo "surround_release_mv = $&surround_release_mv"

  * Count requests in the steady window after the release
  let t = time[1,n-1]
  let req_hi = v(req_a) gt 0.9
  let req_rise = req_hi[1,n-1] gt req_hi[0,n-2]
  let steady_spikes = floor(mean(req_rise * (t gt thold) * (t lt tstep)) * (n - 1) + 0.5)
  echo "steady_spikes = $&steady_spikes"

  * First request after the step
  let after = req_rise * (t gt tstep)
  if vecmax(after) = 0
    echo "error: no request after the step by $&tstop s"
    quit 1
  end
  let latency_ms = 1e3 * (vecmin(t + 1 * (1 - after)) - tstep)
  echo "latency_ms = $&latency_ms"
end
.endc
.end
