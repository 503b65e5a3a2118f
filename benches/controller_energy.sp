Handshake controller energy per clock
.include @CELLS@
.include @CONTROLLER@
.param fclk=@FCLK@ spikelevel=@SPIKE@ ffast=@FFAST@ nfast=@NFAST@ trst=@TRST@
.param tzero={(nfast+0.75)/ffast}
.param kfast={2.2/(6.283185307179586*ffast*5n)} kclk={2.2/(6.283185307179586*max(fclk,1)*5n)}

* Controller on its own supply
Vcontroller vctl 0 {vdd}
Xcontroller clk_pin rstn_a spike_a ack_a req reset vctl 0 aer_handshake

* Clock
* The harness's smooth 5 ns edges, first at ffast for nfast periods to pass
* the reset quickly, then at fclk from the low point of the next period. With
* fclk at zero the clock stops low.
Bclk clk_s 0 V={vdd/2*(1+tanh((time<tzero ? kfast : kclk)*sin(time<tzero ? 2*pi*ffast*time : 2*pi*(nfast+0.75)+2*pi*fclk*(time-tzero))))}
Rclk clk_s clk_a 1k
Cclk clk_a 0 5f
Vclk_pin clk_a clk_pin 0

* Reset, spike and ack
Vrstn rstn_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
Rrstn rstn_s rstn_a 1k
Crstn rstn_a 0 5f
Vspike spike_s 0 {spikelevel*vdd}
Rspike spike_s spike_a 1k
Cspike spike_a 0 5f
Vack ack_s 0 0
Rack ack_s ack_a 1k
Cack ack_a 0 5f

* Integrate with Gear under tight error control
* The trapezoidal rule rings on the supply's branch current at a fixed step,
* by tens of microamps from one point to the next, so a window that cuts a
* ringing pair reads a false charge. With the default trtol and reltol the
* flip-flops race through on the gated clock edge, and the refractory
* counter steps by three.
.option method=gear trtol=1 reltol=3e-4

* Loads of the outputs
Creq req 0 5f
Creset reset 0 5f

* Step marks
* The clock's edges set no breakpoints. On a slow clock the corners of this
* source, which drives nothing else, hold the step at or under the mark
* spacing across every clock edge, and the step grows between edges. A fast
* clock is stepped at the largest step throughout and has no marks.
Vmark mark 0 pwl(@MARKS@)
Rmark mark 0 1meg

.control
save v(vctl) i(vcontroller) i(vclk_pin) v(reset) v(xcontroller.gated_clk)
tran @TMAX@ @TSTOP@ 0 @TMAX@
wrdata @DATA@ v(vctl) i(vcontroller) i(vclk_pin) v(reset) v(xcontroller.gated_clk)
.endc
.end
