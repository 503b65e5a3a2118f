Ovaret step response over three decades of light
.param iph=1n contrast=0.2 tstep=2m
.csparam tstep={tstep}
.include spice/core.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}
Iph pd 0 pwl(0 {iph} {tstep} {iph} {tstep+10u} {iph*(1+contrast)})
.include benches/probed_chain.inc
.include benches/neighbours.inc

* Hold the neuron empty so that it only loads the rectifier
Vhold hold 0 {vdd}
Rhold hold reset_a 1k

.control
save i(vprobe)
let peaks = vector(3)
let index = 0
foreach light 100p 1n 10n
  alterparam iph = $light
  reset
  tran 5u 12m
  let after = time gt tstep
  if vecmax(time) < 11.9m
    echo "error: the transient at $light stopped early"
    quit 1
  end
  let before = (time gt (tstep - 0.5e-3)) * (time lt tstep)
  let count = mean(before) * length(time)
  if count < 10
    echo "error: too few points before the step at $light"
    quit 1
  end
  let base = mean(i(vprobe) * before) * length(time) / count
  let rise = vecmax((i(vprobe) - base) * after)
  if rise <= 0
    echo "error: no rectified response at $light"
    quit 1
  end
  let peak = rise
  let peaks[index] = peak
  echo "peak at $light: $&peak A above $&base A before the step"
  let index = index + 1
end
let peak_ratio = vecmax(peaks) / vecmin(peaks)
echo "peak_ratio = $&peak_ratio"
.endc
.end
