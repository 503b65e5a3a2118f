Ovaret step response over three decades of light
.param iph=1n contrast=0.2 tstep=2m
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
  let after = time gt 2m
  if vecmax(time) < 11.9m
    echo "error: the transient at $light stopped early"
    quit 1
  end
  let rect = i(vprobe) * after
  let peak = vecmax(rect)
  let base = i(vprobe)[0]
  if peak <= base
    echo "error: no rectified response at $light"
    quit 1
  end
  let peaks[index] = peak
  echo "peak at $light: $&peak A over $&base A before the step"
  let index = index + 1
end
let peak_ratio = vecmax(peaks) / vecmin(peaks)
echo "peak_ratio = $&peak_ratio"
.endc
.end
