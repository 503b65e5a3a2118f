Handshake controller smoke test

.param vdd=1.8
.param tspike0=2.003m tspike1=6.003m wspike1=40u tspike2=8.003m wspike2=500u
.options gmin=1e-15

.include benches/aer_harness.inc

* Clock from time zero, through the whole power-up reset
.param tclk=0

* Spikes
* The first pulse falls inside the power-up reset and must be ignored. Every
* edge sits off the clock edges, to keep the counts in clock periods clear.
vspike spike 0 pwl(0 0 {tspike0} 0 {tspike0+5n} {vdd} {tspike0+100u} {vdd} {tspike0+100u+5n} 0
+ {tspike1} 0 {tspike1+5n} {vdd} {tspike1+wspike1} {vdd} {tspike1+wspike1+5n} 0
+ {tspike2} 0 {tspike2+5n} {vdd} {tspike2+wspike2} {vdd} {tspike2+wspike2+5n} 0)

* Stand in for the neuron gate load
creset reset_a 0 5f

.control
save v(spike) v(req_a) v(ack_a) v(reset_a)
let vth = 0.9
let failures_total = 0

foreach run 1 2 3
  * Set up the run
  if $run = 1
    set clock = "100k"
    alterparam fclk=100k
    alterparam tspike1=6.003m
    alterparam wspike1=40u
    alterparam tspike2=8.003m
    alterparam wspike2=500u
    let fclk = 100e3
    let tstop = 10e-3
    let tstep = 1e-6
  end
  if $run = 2
    set clock = "10meg"
    * Hold the second spike 5 us past the rise of reset, longer than the
    * handshake and the refractory count together.
    alterparam fclk=10meg
    alterparam tspike1=5.10003m
    alterparam wspike1=0.4u
    alterparam tspike2=5.20003m
    alterparam wspike2=5.3u
    let fclk = 10e6
    let tstop = 5.3e-3
    let tstep = 10e-9
  end
  if $run = 3
    set clock = idle
    alterparam fclk=100k
    alterparam tspike0=20m
    alterparam tspike1=21m
    alterparam tspike2=22m
    let fclk = 100e3
    let tstop = 15e-3
    * The harness's clock edges set no breakpoints, so every run keeps its
    * step under a quarter of the clock period.
    let tstep = 2e-6
  end
  reset
  tran $&tstep $&tstop

  * Count the points
  let points = length(time)
  echo "points_$clock = $&points"

  * Find the edges
  let n = length(time)
  let t = time[1,n-1]
  let req_hi = v(req_a) gt vth
  let ack_hi = v(ack_a) gt vth
  let reset_hi = v(reset_a) gt vth
  let req_rise = req_hi[1,n-1] gt req_hi[0,n-2]
  let ack_rise = ack_hi[1,n-1] gt ack_hi[0,n-2]
  let reset_rise = reset_hi[1,n-1] gt reset_hi[0,n-2]
  let reset_fall = reset_hi[0,n-2] gt reset_hi[1,n-1]

  * Check the power-up reset
  let held = (t gt 2/fclk) * (t lt 5e-3)
  let reset_min = vecmin(v(reset_a)[1,n-1] + 10 * (1 - held))
  let req_max = vecmax(v(req_a)[1,n-1] * held)
  let loaded = reset_min gt vth
  echo "cosim_loaded_$clock = $&loaded"
  let reset_held = (reset_min gt vth) * (req_max lt vth)
  echo "reset_held_$clock = $&reset_held"
  let t_reset_up = -1
  meas tran t_reset_up when v(reset_a)=0.9 rise=1
  let reset_up_ns = t_reset_up * 1e9
  echo "reset_up_ns_$clock = $&reset_up_ns"

  * Count the handshakes
  let after = t gt 5e-3
  * Round the counts, because mean() leaves them a hair off whole numbers.
  let requests = floor(mean(req_rise) * (n - 1) + 0.5)
  let requests_in_reset = floor(mean(req_rise * (1 - after)) * (n - 1) + 0.5)
  let acks = floor(mean(ack_rise) * (n - 1) + 0.5)
  let reset_pulses = floor(mean(reset_rise * after) * (n - 1) + 0.5)
  let reset_releases = floor(mean(reset_fall * after) * (n - 1) + 0.5)
  echo "requests_$clock = $&requests"
  echo "requests_in_reset_$clock = $&requests_in_reset"
  echo "acks_$clock = $&acks"
  echo "reset_pulses_$clock = $&reset_pulses"
  echo "reset_releases_$clock = $&reset_releases"

  if $run = 3
    let failures = (loaded eq 0) + (reset_held eq 0) + (requests ne 0) + (acks ne 0) + (reset_releases ne 1)
  else
    let failures = (loaded eq 0) + (reset_held eq 0) + (requests ne 2) + (requests_in_reset ne 0) + (acks ne 2) + (reset_pulses ne 2) + (reset_releases ne 3)
  end

  * Time the two handshakes
  * Each measure is preset, because a failed one keeps its old value.
  if failures eq 0
    if $run < 3
      let t_req1 = -1
      let t_reset1 = -1
      let t_ack_fall1 = -1
      let t_release1 = -1
      let t_ack_fall2 = -1
      let t_release2 = -1
      let t_spike_fall2 = -1
      meas tran t_req1 when v(req_a)=0.9 rise=1
      meas tran t_reset1 when v(reset_a)=0.9 rise=1 td=5.001m
      meas tran t_ack_fall1 when v(ack_a)=0.9 fall=1
      meas tran t_release1 when v(reset_a)=0.9 fall=2
      meas tran t_ack_fall2 when v(ack_a)=0.9 fall=2
      meas tran t_release2 when v(reset_a)=0.9 fall=3
      meas tran t_spike_fall2 when v(spike)=0.9 fall=3
      let timed = (t_req1 gt 0) * (t_reset1 gt 0) * (t_ack_fall1 gt 0) * (t_release1 gt 0) * (t_ack_fall2 gt 0) * (t_release2 gt 0) * (t_spike_fall2 gt 0)
      if timed
        let reset_lag_clocks = (t_reset1 - t_req1) * fclk
        let refractory1_clocks = (t_release1 - t_ack_fall1) * fclk
        let refractory2_clocks = (t_release2 - t_ack_fall2) * fclk
        let spike_to_release2_clocks = (t_release2 - t_spike_fall2) * fclk
        echo "reset_lag_clocks_$clock = $&reset_lag_clocks"
        echo "refractory1_clocks_$clock = $&refractory1_clocks"
        echo "refractory2_clocks_$clock = $&refractory2_clocks"
        echo "spike_to_release2_clocks_$clock = $&spike_to_release2_clocks"
        * Allow two to three clocks of synchroniser ahead of the count of 16.
        let failures = (abs(reset_lag_clocks) gt 0.1) + (refractory1_clocks lt 18) + (refractory1_clocks gt 19.1)
        let failures = failures + (refractory2_clocks lt 19.1) + (spike_to_release2_clocks lt 2) + (spike_to_release2_clocks gt 3.1)
      else
        let failures = 1
      end
    end
  end
  echo "failures_$clock = $&failures"
  let failures_total = failures_total + failures
end

echo "failures = $&failures_total"
.endc

.end
