# Sequencer constraints

set period 1000.0
set io_budget [expr {0.2 * $period}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay 0.0 -clock clk [get_ports {en rst_b}]
set_output_delay $io_budget -clock clk [all_outputs]

# en and rst_b come from outside with no relation to clk. Both clear the
# registers asynchronously, and en also feeds its two-stage synchroniser, so
# bound them to 20 ns instead of a clock period and drop their hold checks.
set_max_delay 20.0 -ignore_clock_latency -from [get_ports {en rst_b}]
set_false_path -hold -from [get_ports {en rst_b}]

# Derate every corner by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
