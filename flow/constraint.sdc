# Trim sequencer constraints

create_clock -name tck -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks tck]
set_clock_uncertainty -hold 0.05 [get_clocks tck]

# Derate cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# Drive the inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Bound the asynchronous inputs
# rst_n, test, start and sign change at any time against TCK, and each enters
# a two-flop synchroniser (rst_n the reset synchroniser), so they have no setup
# or hold relation to TCK. Their paths are bounded at 2 ns instead, so that
# the wire and buffer to each synchroniser stay short and add under one TCK
# cycle of latency. The hold check is dropped because the synchroniser absorbs
# any arrival, and the zero input delay only gives the bound a launch point.
set async_inputs [get_ports {rst_n test start sign}]
set_input_delay -clock tck 0.0 $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Bound the test gate on pulse
# The bound includes the 2 ns output budget of pulse, because the timer
# subtracts the output delay from a max delay that ends at a port.
set_max_delay 4.0 -from [get_ports test] -to [get_ports pulse]

# Budget and load the outputs
# pulse drives two mux2i_1 inputs and code one mux2_1 input each in the
# analog, plus the wire to them.
set_output_delay -clock tck -max 2.0 [all_outputs]
set_output_delay -clock tck -min 0.0 [all_outputs]
set_load 0.010 [get_ports pulse]
set_load 0.005 [get_ports {code[*] busy done}]
