Ovaret channel at typical, steps and a chirp
.param iph=1n
.include spice/core.spice
.include spice/channel.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}

* Light: steady until 15 ms, steps of +30% and -30%, then a 20% chirp from 20 Hz to 1 kHz
Bph pd 0 I = {iph} * (1 + 0.3*(time > 15m)*(time < 25m) - 0.3*(time > 35m)*(time < 45m)
+ + 0.2*(time > 55m)*sin(2*pi*(20*(time-55m) + 0.5*24500*(time-55m)^2)))
.include benches/channel_fixture.inc
.include benches/neighbours.inc
.include benches/aer_harness.inc

.control
save v(req_a) v(ack_a) v(reset_a) v(spike) v(xchannel.vlog) v(xchannel.iopl) v(vdd)

* Run in 5 ms pieces
* Each piece ends at a breakpoint and prints how far the run has come, so
* that a reader of the log sees the 95 ms run progress.
let reached = 5m
stop when time > 5m
tran 5u 95m 0 2u
while reached < 95m
  let reached_ms = reached * 1e3
  echo "progress: $&reached_ms ms of 95 ms simulated"
  let reached = reached + 5m
  delete all
  if reached < 95m
    stop when time > $&reached
  end
  resume
end
wrdata typ_waves.dat v(xchannel.vlog) v(spike) v(req_a) v(reset_a)
.endc
.end
