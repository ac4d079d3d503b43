Pocwake bias reference alone, line currents into diode loads

* Ramp the supply in 1 us through board resistance, with the enable tied to it
vsup sup 0 pwl(0 0 1u {vdd})
rsup sup vdda 1
ren vdda bias_en 1k

xdut bias_en ibias_lna ibias_det ibias_g1 ibias_g2 ibias_slc vcm_q vdda 0 bias

* Load every line with a diode-connected kit PMOS, as the gain stages' mirror input, through an ammeter
vmeas_lna vdda load_lna 0
xload_lna ibias_lna ibias_lna load_lna vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vmeas_det vdda load_det 0
xload_det ibias_det ibias_det load_det vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vmeas_g1 vdda load_g1 0
xload_g1 ibias_g1 ibias_g1 load_g1 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vmeas_g2 vdda load_g2 0
xload_g2 ibias_g2 ibias_g2 load_g2 vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
vmeas_slc vdda load_slc 0
xload_slc ibias_slc ibias_slc load_slc vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* Load vcm_q with the blocks' input capacitance
cvcm vcm_q 0 7p

.control
set num_threads=1
save vmeas_lna#branch vmeas_det#branch vmeas_g1#branch vmeas_g2#branch vmeas_slc#branch v(vcm_q)
tran 10n 20u

* Average every line over the last 4 us
meas tran i_lna avg vmeas_lna#branch from=16u to=20u
meas tran i_det avg vmeas_det#branch from=16u to=20u
meas tran i_g1 avg vmeas_g1#branch from=16u to=20u
meas tran i_g2 avg vmeas_g2#branch from=16u to=20u
meas tran i_slc avg vmeas_slc#branch from=16u to=20u
meas tran vcm_q_v avg v(vcm_q) from=16u to=20u

* Report each line and the smallest
let line_lna_ua = abs(i_lna)*1e6
let line_det_ua = abs(i_det)*1e6
let line_g1_ua = abs(i_g1)*1e6
let line_g2_ua = abs(i_g2)*1e6
let line_slc_ua = abs(i_slc)*1e6
let line_min_ua = min(vecmin(line_lna_ua), vecmin(line_det_ua))
let line_min_ua = min(line_min_ua, vecmin(line_g1_ua))
let line_min_ua = min(line_min_ua, vecmin(line_g2_ua))
let line_min_ua = min(line_min_ua, vecmin(line_slc_ua))
print line_lna_ua line_det_ua line_g1_ua line_g2_ua line_slc_ua line_min_ua vcm_q_v
.endc
.end
