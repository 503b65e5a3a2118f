Ovaret 30% step through the handshake
.param iph=1n contrast=0.3 tstep=12m tstop=14m
.csparam tstep={tstep}
.csparam tstop={tstop}
.include spice/core.spice
.include benches/biases.inc
Vsupply vdd 0 {vdd}
Iph pd 0 pwl(0 {iph} {tstep} {iph} {tstep+10u} {iph*(1+contrast)})
.include benches/probed_chain.inc
.include benches/neighbours.inc
.include benches/aer_harness.inc
.param trst=2m
.include benches/step_measure.inc
.end
