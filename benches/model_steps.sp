Ovaret channel on the model comparison steps
* The model bench fills in the photocurrent points and the stop time, and
* includes the corner's header and the blocks' netlist ahead of this deck.
.include spice/core.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}
Iph pd 0 pwl(@POINTS@)
.include benches/probed_chain.inc

* Neighbour ports
* The steps are full-field, so each neighbour would follow the channel; each
* port sees the chain capacitance of an abutting pixel instead.
Cnl nl vdd 100f
Cnr nr vdd 100f

.include benches/aer_harness.inc
.param trst=2m

.control
save v(req_a) v(spike)
tran 2u @TSTOP@
wrdata model_steps.dat v(req_a)
.endc
.end
