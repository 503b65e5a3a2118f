Ovaret neuron first spikes through the rectifier and the controller
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include benches/biases.inc
Vdd vdd 0 {vdd}

* Input on iopl
* Two slow ramps find the threshold, then steps of either sign from zero
* give the first-spike times. Every stretch ends at zero for the neuron to settle.
.param rate1=20p/1m rate2=40p/1m level1=120p level2=170p level3=240p
.param tramp1=1m tramp2=7.5m tstep=12m
.func ramp(rate,start,span) {rate*max(time-start,0)*(time<start+span)}
.func stepped(level,start) {level*(time>start)*(time<start+1.2m)}
Bin 0 iopl I={ramp(rate1,tramp1,5m)+ramp(rate2,tramp2,2.5m)
+ +stepped(level1,tstep)+stepped(-level1,tstep+2.5m)
+ +stepped(level2,tstep+5m)+stepped(-level2,tstep+7.5m)
+ +stepped(level3,tstep+10m)+stepped(-level3,tstep+12.5m)}
Cw_iopl iopl 0 5f

* Rectifier into the neuron through a probe
Xrect iopl irect brect vdd 0 rectifier
Ibrect brect 0 {irect_bias}
Vprobe irect irect_in 0
Cw_irect irect 0 5f
Xneuron irect_in spike reset_a btaum bthr vdd 0 neuron
Ibtaum btaum 0 {itau_m}
Ibthr vdd bthr {ithr}

* Controller
.include benches/aer_harness.inc
.param trst=0.5m

.control
save v(spike) v(reset_a) v(xneuron.hold)
tran 1u 27m
wrdata neuron.dat v(spike) v(reset_a) v(xneuron.hold)
.endc
.end
