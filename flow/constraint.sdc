create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the latch gate (stop and clk into one cell) is an inferred gating check, with margin on both edges
set_clock_gating_check -setup 0.1 -hold 0.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# clear_n, vdd_good, bg_ready and decision change with no relation to clk, and each meets its own
# synchroniser or the asynchronous reset, so only their wires are bounded and hold is not checked.
# A release of clear_n inside the recovery window is safe, because the synchroniser outputs read zero
# on the first edge after it, which holds every other register at its reset value.
set asynchronous [get_ports {clear_n vdd_good bg_ready decision}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay 5 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# analog switches
set_output_delay -max 50 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
