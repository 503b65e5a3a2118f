* Handshake controller harness

* Clock rate and power-up reset
* A bench that clocks at another rate, or holds rst_n low for another time,
* sets .param fclk or trst after this include. The last definition wins, so
* these defaults also hide any value set ahead of the include.
.param fclk=100k trst=5m

* Start of the clock
* The clock starts 100 us before the release, at a low point of its wave,
* (k + 3/4) / fclk, because its edges cost the solver time steps while rst_n
* holds everything still. One edge at tload first loads the controller's reset
* values, which silicon takes from the rst_n level alone. A bench whose release
* comes sooner clocks from time zero with no extra edge.
.param tclk={(floor((trst-100u)*fclk)+0.75)/fclk}
.param tload={tclk > 0 ? 1u : -1}

* Controller
* The node order follows aer_cosim: in = {clk, rst_n, spike, ack} and
* out = {req, reset}, with the first node of each list as the top bit.
* The sign-off tool fills in $ROOT, and plain ngspice does not, so outside it
* run a copy of this file with the path filled in. A library that fails to
* load is only reported and leaves req and reset low, so check in the bench
* that reset is high while rst_n is low.
.model aer_controller d_cosim simulation="$ROOT/build/aer_cosim.so"
aaer_controller [ clk_d rstn_d spike_d ack_d ] [ req_d reset_d ] aer_controller

* Bridges
.model aer_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
.model aer_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=5n t_fall=5n
* Load the neuron output as a logic input would
Caer_spike spike 0 5f
aaer_inputs [ clk_a rstn_a spike ack_a ] [ clk_d rstn_d spike_d ack_d ] aer_adc
aaer_outputs [ req_d reset_d ] [ req_a reset_o ] aer_dac

* Drive the neuron reset
raer_reset reset_o reset_a 1k

* Clock
* A 5 ns edge through 1 kOhm and the 5 fF of a logic input. The edges are
* tanh-shaped, with about 5 ns from 10% to 90% at any rate, and cross VDD/2 at
* every whole period from time zero. Clocked from time zero, the second rising
* edge loads the controller's reset values: the two-state cosim model sees no
* falling edge on rst_n at time zero and takes its reset values only on a clock
* edge, and its clock gate, which starts closed, opens at the first falling
* edge. A pulse
* source puts four breakpoints in each period, and on a 100 kHz clock those
* made a step run three times slower; the smooth edge sets none. The
* controller then sees each edge at the first time point past its crossing,
* so at most one time step late; every bench keeps its largest step under a
* quarter of the clock period, so no edge is stepped over.
Baer_clk clk_s 0 V={vdd/2*((1+tanh(2.2/(2*pi*fclk*5n)*sin(2*pi*fclk*time)))*u(time-tclk+1n)+tanh(2.2/5n*(time-tload))-tanh(2.2/5n*(time-tload-0.5/fclk)))}
raer_clk clk_s clk_a 1k
caer_clk clk_a 0 5f

* Hold reset through power-up
vaer_rstn rstn_s 0 pwl(0 0 {trst} 0 {trst+5n} {vdd})
raer_rstn rstn_s rstn_a 1k
caer_rstn rstn_a 0 5f

* Answer each request after 1 us
.model aer_arbiter_delay d_buffer rise_delay=1u fall_delay=1u
aaer_arbiter req_d grant_d aer_arbiter_delay
aaer_grant [ grant_d ] [ ack_s ] aer_dac
raer_ack ack_s ack_a 1k
caer_ack ack_a 0 5f
