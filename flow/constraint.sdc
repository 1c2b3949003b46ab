# f0_meter constraints: 100 kHz tester clock
current_design f0_meter

set clk_period 10000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# asynchronous inputs
# cmp enters a two-flop synchroniser, and the release of rst_n is synchronised
# before any other flop leaves reset, so neither input has a clock edge to
# meet. A bound of 1 us from the pin keeps their wires short, and their hold
# and removal checks are dropped.
set async_inputs [get_ports {cmp rst_n}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay -ignore_clock_latency -from $async_inputs 1000
set_false_path -hold -from $async_inputs

# outputs
# sdo and sdo_valid are read by the tester and hold drives hold_sw, all with
# microseconds to spare
set_output_delay -max 2000 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

set_timing_derate -late 1.05
set_timing_derate -early 0.95
