# Address-event controller constraints

current_design aer_handshake

set period 100.0
set asynchronous_inputs [get_ports {rst_n spike ack}]

# Create the 10 MHz clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and wires at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Set drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.02 [all_outputs]

# Bound the asynchronous inputs
# rst_n, spike and ack have no timing relation to clk. Each enters a
# two-flop synchroniser (rst_n through the flops' asynchronous reset), so
# only a short wire is asked of the setup and recovery side, and hold and
# removal are not checked.
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Time the outputs
# req and reset leave registers for the pixel's bus and neuron, which take
# them asynchronously. A fifth of the period is left for the wire outside.
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
