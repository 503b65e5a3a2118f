Ovaret events per spike with the controller at 10 MHz
.param iph=1n contrast=0.3 tstep=0.1m tlate=1.7m tstop=2.3m
.csparam tstep={tstep}
.csparam tlate={tlate}
.csparam tstop={tstop}
.include spice/core.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}
Iph pd 0 pwl(0 {iph} {tstep} {iph} {tstep+10u} {iph*(1+contrast)})
.include benches/probed_chain.inc

* Neighbour ports
* The neighbour pixels are left out so that the 10 MHz run stays short; each
* port sees the chain capacitance of an abutting pixel instead.
Cnl nl vdd 100f
Cnr nr vdd 100f

.include benches/aer_harness.inc
.param fclk=10meg trst=20u

.control
save v(req_a) v(spike) v(reset_a)
let totals = vector(2)

foreach clock 10meg 100k
  * Run the step at one clock
  * The late window starts 1.6 ms after the step, where the rectified current
  * of the step has fallen far below the threshold, so a spike there means a
  * neuron that fires with no input.
  if $clock = 10meg
    alterparam fclk=10meg
    let tstep_run = 20n
  else
    alterparam fclk=100k
    let tstep_run = 1u
  end
  reset
  tran $&tstep_run $&tstop
  let points = length(time)
  echo "points_$clock = $&points"

  * Find the edges
  let n = length(time)
  let t = time[1,n-1]
  let spike_hi = v(spike) gt 0.9
  let req_hi = v(req_a) gt 0.9
  let reset_hi = v(reset_a) gt 0.9
  let spike_rise = spike_hi[1,n-1] gt spike_hi[0,n-2]
  let req_rise = req_hi[1,n-1] gt req_hi[0,n-2]
  let reset_fall = reset_hi[0,n-2] gt reset_hi[1,n-1]

  * Count spikes after the step and in the late window
  * Round the counts, because mean() leaves them a hair off whole numbers.
  let spikes_total = floor(mean(spike_rise * (t gt tstep)) * (n - 1) + 0.5)
  let late_spikes = floor(mean(spike_rise * (t gt tlate)) * (n - 1) + 0.5)
  if spikes_total < 1
    echo "error: the neuron did not spike after the step at $clock"
    quit 1
  end
  echo "spikes_$clock = $&spikes_total"
  echo "late_spikes_$clock = $&late_spikes"
  if $clock = 10meg
    let totals[0] = spikes_total
  else
    let totals[1] = spikes_total
  end

  * Pair spikes with requests at 10 MHz up to the last return to idle
  * When the controller drops reset it has reported every spike so far and the
  * spike is low, so counting up to that edge pairs each spike with its request.
  if $clock = 10meg
    let idle_at = vecmax(reset_fall * t)
    if idle_at <= tstep
      echo "error: the controller did not return to idle after the step"
      quit 1
    end
    let counted = (t gt tstep) * (t le idle_at)
    let spikes = mean(spike_rise * counted) * (n - 1)
    let requests = mean(req_rise * counted) * (n - 1)
    let events_per_spike = requests / spikes
    echo "requests = $&requests"
    echo "events_per_spike = $&events_per_spike"
  end
end

* Compare the clocks
let clock_difference = abs(totals[0] - totals[1])
echo "clock_difference = $&clock_difference"
.endc
.end
