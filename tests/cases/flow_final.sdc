###############################################################################
# Created by write_sdc
###############################################################################
current_design pocwake_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty 0.2000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {en}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rst_b}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {bias_en}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {cc_short}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {flag_en}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rf_en}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {en}]\
           [get_ports {rst_b}]] 20.0000
set_false_path -hold\
    -from [list [get_ports {en}]\
           [get_ports {rst_b}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {bias_en}]
set_load -pin_load 0.0100 [get_ports {cc_short}]
set_load -pin_load 0.0100 [get_ports {flag_en}]
set_load -pin_load 0.0100 [get_ports {rf_en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_b}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
