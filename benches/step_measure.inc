* Step measurement
* The deck sets tstep and tstop as .csparam before this include, and trst
* after the controller harness.
.csparam trst={trst}

* Membrane view of the rectified current
* A bench observer low-passes the probed rectifier output at 0.1 ms, which is
* what the neuron's membrane integrates; 1 uV on obs is 1 pA.
Bobserve 0 obs I=i(vprobe)
Robserve obs 0 1meg
Cobserve obs 0 100p

.control
save v(req_a) v(spike) v(reset_a) v(rstn_a) v(obs) v(xcore.xhighpass.vh) v(vdd) i(vprobe)
tran 2u $&tstop

* Keep the waveforms for the datasheet
wrdata step_waves.dat i(vprobe) v(obs) v(spike) v(req_a)

* Check that the controller came up
let n = length(time)
let held = (time gt 0.2 * trst) * (time lt trst - 0.1m)
let reset_held = vecmin(v(reset_a) + 10 * (1 - held))
if reset_held < 0.9
  echo "error: reset is not held while rst_n is low, so the controller did not load"
  quit 1
end

* Check that the highpass state started settled
* The steady window follows only 2 ms of reset, so a state that the operating
* point left off its steady level would read as a contrast step.
let state = v(xcore.xhighpass.vh) - v(vdd)
let at_release = mean(state * (time ge trst) * (time lt trst + 0.1m)) / mean((time ge trst) * (time lt trst + 0.1m))
let at_step = mean(state * (time ge tstep - 0.1m) * (time lt tstep)) / mean((time ge tstep - 0.1m) * (time lt tstep))
let state_drift_mv = 1e3 * abs(at_step - at_release)
echo "state_drift_mv = $&state_drift_mv"
if state_drift_mv > 1
  echo "error: the highpass state drifted by $&state_drift_mv mV in steady light"
  quit 1
end

* Find the request edges
let t = time[1,n-1]
let req_hi = v(req_a) gt 0.9
let req_rise = req_hi[1,n-1] gt req_hi[0,n-2]
let steady = req_rise * (t gt trst) * (t lt tstep)
let steady_spikes = mean(steady) * (n - 1)
echo "steady_spikes = $&steady_spikes"

* First request after the step
* The run stops 2 ms after the step, where the band-pass response has long
* peaked; a first spike later than that fails the bench rather than pass
* unseen, which holds the 5 ms row more tightly than it asks.
let after = req_rise * (t gt tstep)
if vecmax(after) = 0
  echo "error: no request after the step by $&tstop s"
  quit 1
end
let first = vecmin(t + 1 * (1 - after))
let latency_ms = (first - tstep) * 1e3
echo "latency_ms = $&latency_ms"

* Peak of the membrane view over its value at the first spike
* The neuron trips where its membrane crosses the threshold, so the membrane
* view at the neuron's first spike edge is the threshold in the same units.
* The request follows two or three controller clocks later, while the view
* still rises, so the spike edge is taken and not the request.
let spike_hi = v(spike) gt 0.9
let spike_rise = spike_hi[1,n-1] gt spike_hi[0,n-2]
let fired = spike_rise * (t gt tstep) * (t le first)
if vecmax(fired) = 0
  echo "error: no spike edge before the first request"
  quit 1
end
let spiked = vecmin(t + 1 * (1 - fired))
let window = (time gt tstep) * (time le tstop)
let membrane_peak_pa = 1e6 * vecmax(v(obs) * window)
let before = time le spiked
let at_spike = 1e6 * vecmax(v(obs) * before * (time gt tstep))
let peak_ratio = membrane_peak_pa / at_spike
let spike_to_request_us = (first - spiked) * 1e6
echo "membrane_peak_pa = $&membrane_peak_pa"
echo "spike_to_request_us = $&spike_to_request_us"
echo "peak_ratio = $&peak_ratio"
.endc
