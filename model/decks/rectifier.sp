Ovaret rectifier transfer into the neuron input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/biases.inc
Vdd vdd 0 {vdd}

* Rectifier fed as the low-pass pair feeds it
Iin 0 iopl dc 0
Cw_iopl iopl 0 5f
Xrect iopl irect brect vdd 0 rectifier
Ibrect brect 0 {irect_bias}

* Neuron input as the load, held in reset
Vprobe irect_in irect 0
Cw_irect irect 0 5f
Xneuron irect_in spike reset btaum bthr vdd 0 neuron
Ibtaum btaum 0 {itau_m}
Ibthr vdd bthr {ithr}
Vreset reset 0 {vdd}
Cspike spike 0 5f

.control
save i(vprobe)
dc Iin -400p 400p 10p
let irect = i(vprobe)
wrdata rectifier.dat irect
.endc
.end
