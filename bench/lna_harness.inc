* LNA bench harness
.include $ROOT/bench/trim_code.inc

* Supplies through board resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vdd}
rsupd supd vccd 1

* Enables through kit buffers
venable enable_a 0 {vdd}
xbuf_bias enable_a 0 0 vccd vccd bias_en sky130_fd_sc_hd__buf_2
xbuf_rf enable_a 0 0 vccd vccd rf_en sky130_fd_sc_hd__buf_2

* Bias, and the detector that loads lna_out and lna_ref
xbias bias_en ibias_lna ibias_det ibias_g1 ibias_g2 ibias_slc vcm_q vdda 0 bias
xdet lna_out lna_ref det_out rep_out trim2 trim1 trim0 ibias_det rf_en vdda 0 detector
