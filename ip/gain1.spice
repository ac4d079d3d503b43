* Pocwake first gain stage
.subckt gain1 det_out rep_out out1 vcm_q ibias_g1 cc_short vdda vssa

* Bias mirror, gate line decoupled to vdda
* gm/ID 10 at L 1: 5 uA in 4 um (gm/ID table)
xref ibias_g1 ibias_g1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* ten times the reference, a 50 uA tail for the noise budget
xtail tail tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
xcbias ibias_g1 vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Tail gate filter, 4 Mohm into 3.6 pF
* Filter the tail's gate at 11 kHz, because the bias line carries the reference's noise across the band and the tail
* turns it into output noise. The resistor is shorted while cc_short is high, so the tail settles with the bias line.
xfilter ibias_g1 tail_gate vssa sky130_fd_pr__res_high_po w=0.35 l=4110
xcfilter1 tail_gate vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilter2 tail_gate vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass_n ibias_g1 cc_short tail_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass_p ibias_g1 cc_short_b tail_gate vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair
* lvt at L 1.5: 0.18 uA/um gives gm/ID near 14 and gm/gds near 90, between the L 1 and L 2 rows (gm/ID table)
xin_n ota_out inn tail vdda sky130_fd_pr__pfet_01v8_lvt w=140 l=1.5 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.48
xin_p mirror inp tail vdda sky130_fd_pr__pfet_01v8_lvt w=140 l=1.5 nf=10 ad=20.3 as=24.36 pd=142.9 ps=171.48

* Mirror load
* 4.2 uA/um at L 2 is gm/ID about 7 (gm/ID table), which keeps its noise current low
xmirror mirror mirror source_mirror vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xload ota_out mirror source_load vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
* Degenerate the mirror by 7.5 kohm, which cuts its noise current by a third for a 0.19 V drop that the ss headroom allows.
xdegen_m source_mirror vssa vssa sky130_fd_pr__res_high_po w=0.35 l=7.5
xdegen_o source_load vssa vssa sky130_fd_pr__res_high_po w=0.35 l=7.5

* Series output resistor, about 1 kohm
xprobe ota_out out1 vssa sky130_fd_pr__res_high_po w=1.41 l=3.2

* Input capacitors, 4 pF each in three squares
* 4 pF holds the high-pass resistors' noise near 10 uV rms in the band
xcin_det1 det_out inn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcin_det2 det_out inn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcin_det3 det_out inn sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcin_rep1 rep_out inp sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcin_rep2 rep_out inp sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcin_rep3 rep_out inp sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7

* Feedback capacitors, 0.55 pF each
* A ratio of 7.2 sets G1 to 15.7 dB, 4 dB under 20 dB, because the detector's lighter filter raised its conversion
* and its noise, and the slicer noise at code 0 must stay near 2.5 mV at ff.
xcf_det inn out1 sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
xcf_rep inp vcm_q sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5

* High-pass resistors, 1.8 Mohm each in four pieces
* corner at 133 kHz at tt and 110 kHz at ss against 0.55 pF
xres_det1 inn tap_det1 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_det2 tap_det1 tap_det2 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_det3 tap_det2 tap_det3 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_det4 tap_det3 out1 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_rep1 inp tap_rep1 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_rep2 tap_rep1 tap_rep2 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_rep3 tap_rep2 tap_rep3 vssa sky130_fd_pr__res_high_po w=0.35 l=450
xres_rep4 tap_rep3 vcm_q vssa sky130_fd_pr__res_high_po w=0.35 l=450

* Coupling short
xinv_p cc_short_b cc_short vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n cc_short_b cc_short vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_det_n inn cc_short out1 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_det_p inn cc_short_b out1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_rep_n inp cc_short vcm_q vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_rep_p inp cc_short_b vcm_q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
cw_inn inn vssa 5f
cw_inp inp vssa 5f
cw_tail tail vssa 5f
cw_tail_gate tail_gate vssa 3f
cw_mirror mirror vssa 3f
cw_ota_out ota_out vssa 5f
cw_out1 out1 vssa 10f
.ends gain1
