# Honquad count logic constraints

current_design honquad_count

# Clocks
create_clock -name div8 -period 5.0 [get_ports div8]
create_clock -name clk_ref -period 100.0 [get_ports clk_ref]
# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
# A receiver samples sdo, sdo_valid and done on the falling edge of clk_ref
set_input_delay 10.0 -clock clk_ref [get_ports start]
set_input_delay 10.0 -clock clk_ref [get_ports rst_n]
set_output_delay 20.0 -clock clk_ref -clock_fall [get_ports {sdo sdo_valid done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {start rst_n}]
set_load 0.02 [all_outputs]

# Asynchronous reset
# rst_n is asserted at once and released through a two-flop synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# Clock crossings
# The gate and its return cross through two-flop synchronisers. The count is captured into the frame four
# clk_ref cycles after the gate closes, when it no longer moves, so these paths need a bound and no hold check.
# The bounds run from register to register, without the clock trees, and OpenSTA reports them as "path delay".
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_pins gate_sync*/D]
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks div8] -to [get_pins return_sync*/D]
set_max_delay 50.0 -ignore_clock_latency -from [get_clocks div8] -to [get_pins frame*/D]
set_false_path -hold -from [get_clocks clk_ref] -to [get_pins gate_sync*/D]
set_false_path -hold -from [get_clocks div8] -to [get_pins return_sync*/D]
set_false_path -hold -from [get_clocks div8] -to [get_pins frame*/D]
