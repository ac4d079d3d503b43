* Sequencer co-simulation

.subckt seq_cosim clk rst_b en bias_en rf_en cc_short flag_en vccd vssd

* Input cells
xclk_in clk vssd vssd vccd vccd clk_buf sky130_fd_sc_hd__buf_2
xrst_b_in rst_b vssd vssd vccd vccd rst_b_buf sky130_fd_sc_hd__buf_2
xen_in en vssd vssd vccd vccd en_buf sky130_fd_sc_hd__buf_2

* Sample the inputs at half the supply
* A single threshold keeps X off the clock, since 0 to X counts as a posedge in Verilog.
asample [%vd(clk_buf vssd) %vd(rst_b_buf vssd) %vd(en_buf vssd)] [clk_d rst_b_d en_d] seq_sample
.model seq_sample adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* RTL in Icarus
asequencer [clk_d rst_b_d en_d] [bias_en_d rf_en_d cc_short_d flag_en_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/pocwake_seq.vvp"] delay=300p

* Drive the output cells
adrive [bias_en_d rf_en_d cc_short_d flag_en_d] [%vd(bias_en_a vssd) %vd(rf_en_a vssd) %vd(cc_short_a vssd) %vd(flag_en_a vssd)] seq_drive
.model seq_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* Output cells
xbias_en_out bias_en_a vssd vssd vccd vccd bias_en sky130_fd_sc_hd__buf_2
xrf_en_out rf_en_a vssd vssd vccd vccd rf_en sky130_fd_sc_hd__buf_2
xcc_short_out cc_short_a vssd vssd vccd vccd cc_short sky130_fd_sc_hd__buf_2
xflag_en_out flag_en_a vssd vssd vccd vccd flag_en sky130_fd_sc_hd__buf_2

.ends seq_cosim
