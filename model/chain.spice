* Pocwake chain model
* The modules are in model/pocwake.va, which make compiles to build/model/pocwake.osdi. The parameters come from
* python3 -m pocwake.model, which fits them to the block benches at one corner.
.subckt pocwake_model rf_in flag vssa
nbias vcm_q vssa pocwake_bias_fit
nlna rf_in lna_out vssa pocwake_lna_fit
ndet lna_out det_out rep_out vssa pocwake_detector_fit
ngain1 rep_out det_out out1 vcm_q vssa pocwake_gain1_fit
ngain2 out1 vcm_q out2 vcm_q vssa pocwake_gain2_fit
nslicer out2 vcm_q flag vssa pocwake_slicer_fit
.ends pocwake_model
