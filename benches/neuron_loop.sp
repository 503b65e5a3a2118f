Ovaret membrane follower loop, open-loop gain
.include benches/biases.inc
Vdd vdd 0 {vdd}

* rectified input held by a bench sink, reset low
Iin irect 0 {iin}
Vreset reset 0 0

* device under test and its biases
Xdut irect spike reset ibtau ibthr vdd 0 neuron
Itau ibtau 0 {itau_m}
Ithr vdd ibthr {ithr}
Cspike spike 0 5f

.include benches/loop_measure.inc
.end
