Ovaret neuron spike train against the controller clock
.include benches/biases.inc
Vdd vdd 0 {vdd}

* Rectified input
* The pulse starts once the controller has left its power-up reset at either
* clock, so that both runs see the same input.
.param iin=100p tin=251u tout=1m tlate=1.2m tstop=1.6m
.csparam tin={tin}
.csparam tout={tout}
.csparam tlate={tlate}
.csparam tstop={tstop}
Iin irect 0 pwl(0 0 {tin} 0 {tin+1u} {iin} {tout} {iin} {tout+1u} 0)
Cw_irect irect 0 5f

* Neuron and its biases
Xdut irect spike reset_a ibtau ibthr vdd 0 neuron
Itau ibtau 0 {itau_m}
Ithr vdd ibthr {ithr}

.include benches/aer_harness.inc
.param fclk=10meg trst=20u

.control
save v(spike) v(reset_a)
let counts = vector(2)

foreach clock 10meg 100k
  * Run at one clock
  if $clock = 10meg
    alterparam fclk=10meg
    let tstep = 20n
    let loaded = 0.1u
  else
    alterparam fclk=100k
    let tstep = 1u
    let loaded = 10u
  end
  reset
  tran $&tstep $&tstop
  let points = length(time)
  echo "points_$clock = $&points"

  * Check that the controller came up
  * Its clock gate starts closed, so the reset values load on the second
  * rising edge, one period in.
  let n = length(time)
  let early = (time gt loaded + 1u) * (time lt 15u)
  let reset_early = vecmin(v(reset_a) + 10 * (1 - early))
  if reset_early < 0.9
    echo "error: reset is not held while rst_n is low, so the controller did not load"
    quit 1
  end

  * Count spikes during and after the input
  * Round the counts, because mean() leaves them a hair off whole numbers.
  let t = time[1,n-1]
  let spike_hi = v(spike) gt 0.9
  let spike_rise = spike_hi[1,n-1] gt spike_hi[0,n-2]
  let during = floor(mean(spike_rise * (t gt tin) * (t le tlate)) * (n - 1) + 0.5)
  let late = floor(mean(spike_rise * (t gt tlate)) * (n - 1) + 0.5)
  echo "spikes_input_$clock = $&during"
  echo "spikes_late_$clock = $&late"
  if $clock = 10meg
    let counts[0] = during + late
  else
    let counts[1] = during + late
  end
end

* Compare the two clocks
let clock_difference = abs(counts[0] - counts[1])
echo "clock_difference = $&clock_difference"
.endc
.end
