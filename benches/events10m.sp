Ovaret events per spike with the controller at 10 MHz
.param iph=1n contrast=0.3 tstep=0.1m tstop=1.1m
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
save v(req_a) v(spike)
tran 10n 1.1m

* Count neuron spikes and requests after the step
let n = length(time)
let t = time[1,n-1]
let after = t gt tstep
let settled = t lt (vecmax(time) - 20u)
let spike_hi = v(spike) gt 0.9
let req_hi = v(req_a) gt 0.9
* Count only spikes that have had 20 us, about 200 clocks, to be reported
let spikes = mean((spike_hi[1,n-1] gt spike_hi[0,n-2]) * after * settled) * (n - 1)
let requests = mean((req_hi[1,n-1] gt req_hi[0,n-2]) * after) * (n - 1)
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
