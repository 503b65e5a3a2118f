Ovaret events per spike with the controller at 10 MHz
.param iph=1n contrast=0.3 tstep=0.1m
.csparam tstep={tstep}
.include spice/core.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}
Iph pd 0 pwl(0 {iph} {tstep} {iph} {tstep+10u} {iph*(1+contrast)})
.include benches/probed_chain.inc
.include benches/neighbours.inc
.include benches/aer_harness.inc
.param fclk=10meg trst=20u

.control
save v(req_a) v(spike) v(reset_a)
tran 10n 1.1m

* Count neuron spikes and requests up to the last return to idle
* When the controller drops reset it has reported every spike so far and the
* spike is low, so counting up to that edge pairs each spike with its request.
let n = length(time)
let t = time[1,n-1]
let spike_hi = v(spike) gt 0.9
let req_hi = v(req_a) gt 0.9
let reset_hi = v(reset_a) gt 0.9
let spike_rise = spike_hi[1,n-1] gt spike_hi[0,n-2]
let req_rise = req_hi[1,n-1] gt req_hi[0,n-2]
let reset_fall = reset_hi[0,n-2] gt reset_hi[1,n-1]
let idle_at = vecmax(reset_fall * t)
if idle_at <= tstep
  echo "error: the controller did not return to idle after the step"
  quit 1
end
let counted = (t gt tstep) * (t le idle_at)
let spikes = mean(spike_rise * counted) * (n - 1)
let requests = mean(req_rise * counted) * (n - 1)
if spikes < 1
  echo "error: the neuron did not spike after the step"
  quit 1
end
let events_per_spike = requests / spikes
echo "spikes = $&spikes"
echo "requests = $&requests"
echo "events_per_spike = $&events_per_spike"
.endc
.end
