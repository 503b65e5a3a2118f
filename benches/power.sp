Ovaret quiescent power under steady light
.param iph=1n contrast=0 tstep=1
.include spice/core.spice
.include spice/channel.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}
Iph pd 0 {iph}
.include benches/channel_fixture.inc
.include benches/neighbours.inc
.include benches/aer_harness.inc
.csparam trst={trst}

.control
save i(vchannel) v(vdd) v(reset_a)
tran 5u 20m 0 2u
let window = time gt 10m
let span = 10m
if vecmax(time) < 19.9m
  echo "error: the transient stopped early"
  quit 1
end
* Check that the controller came up
let held = (time gt 1m) * (time lt trst - 0.1m)
let reset_held = vecmin(v(reset_a) + 10 * (1 - held))
if reset_held < 0.9
  echo "error: reset is not held while rst_n is low, so the controller did not load"
  quit 1
end
* Integrate the supply current over the last 10 ms
let n = length(time)
let dt = time[1,n-1] - time[0,n-2]
let w = window[1,n-1]
let charge = mean(i(vchannel)[1,n-1] * dt * w) * (n - 1)
let quiescent_nw = 1e9 * v(vdd)[0] * charge / span
echo "quiescent_nw = $&quiescent_nw"
.endc
.end
