Ovaret supply ripple against a 1% contrast modulation
.param iph=1n ripple=0 fripple=1k modulation=0
.include spice/core.spice
.include benches/biases.inc

* Supply with a 20 mV peak-to-peak square ripple, 5 ns edges
Vsupply vdd 0 pulse({vdd-0.01*ripple} {vdd+0.01*ripple} 0 5n 5n {0.5/fripple-5n} {1/fripple})

* Light, with a 1% contrast sine at 300 Hz when asked
Iph pd 0 sin({iph} {0.01*iph*modulation} 300)
.include benches/probed_chain.inc
.include benches/neighbours.inc

* Hold the neuron empty through 1 kohm from the supply
Rhold vdd reset_a 1k

.control
save i(vprobe)
set wr_singlescale
foreach case 1 2 3 4
  if $case = 1
    set name = steady
    alterparam ripple = 0
    alterparam modulation = 0
  end
  if $case = 2
    set name = contrast
    alterparam ripple = 0
    alterparam modulation = 1
  end
  if $case = 3
    set name = ripple_1k
    alterparam ripple = 1
    alterparam fripple = 1k
    alterparam modulation = 0
  end
  if $case = 4
    set name = ripple_100k
    alterparam ripple = 1
    alterparam fripple = 100k
    alterparam modulation = 0
  end
  reset
  tran 2u 20m
  wrdata {$name}.dat i(vprobe)
  echo "wrote $name"
end
.endc
.end
