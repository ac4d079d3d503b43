* Pocwake second gain stage
.subckt gain2 out1 out2 vcm_q ibias_g2 cc_short vdda vssa

* Bias mirror, gate line decoupled to vdda
* gm/ID 10 at L 1: 5 uA in 4 um (gm/ID table)
xref ibias_g2 ibias_g2 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* six times the reference, a 30 uA tail, which sets the bandwidth into the slicer
xtail tail tail_gate vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06
xcbias ibias_g2 vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Tail gate filter, 4 Mohm into 3.6 pF, as in gain1
xfilter ibias_g2 tail_gate vssa sky130_fd_pr__res_high_po w=0.35 l=4110
xcfilter1 tail_gate vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcfilter2 tail_gate vdda sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbypass_n ibias_g2 cc_short tail_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbypass_p ibias_g2 cc_short_b tail_gate vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Input pair, wells tied to the common source
* Tie each well to the tail, because a well on vdda couples every supply step into inn through the gate-to-well capacitance.
* 150 um2 a device for 1.3 mV of sigma, and 0.38 uA/um at L 3.75, past the L 2 row's 0.325 uA/um at gm/ID 10 (gm/ID table),
* so the source sits high enough for out2 to reach vcm_q + 0.4 V at ff.
xin_n ota_out inn tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=3.75 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xin_p mirror inp tail tail sky130_fd_pr__pfet_01v8_lvt w=40 l=3.75 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Mirror load
* nfet_01v8 of 128 um2 for 0.6 mV of offset, 0.78 uA/um at L 8 near gm/ID 11 (gm/ID table, L 2 rows scaled by length)
xmirror mirror mirror vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xload ota_out mirror vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Series output resistor, about 1 kohm
xprobe ota_out out2 vssa sky130_fd_pr__res_high_po w=1.41 l=3.2

* Input and feedback capacitors, 2.15 pF and 0.2 pF
* Keep Cf at 0.2 pF, because the high-pass resistor's own 0.3 pF to the substrate peaks the response when Cf is smaller.
xcin1 out1 inn sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcin2 out1 inn sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcf inn out2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* Copies on the reference side give inp the impedance of inn, so charge coupled into both inputs cancels.
xcin_ref1 inp vcm_q sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcin_ref2 inp vcm_q sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcf_ref inp vcm_q sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* High-pass resistors, 5.5 Mohm each in four pieces
* corner at 131 kHz at tt and 109 kHz at ss against 0.2 pF
xres1 inn tap1 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres2 tap1 tap2 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres3 tap2 tap3 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres4 tap3 out2 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres_ref1 inp tap_ref1 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres_ref2 tap_ref1 tap_ref2 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres_ref3 tap_ref2 tap_ref3 vssa sky130_fd_pr__res_high_po w=0.35 l=1380
xres_ref4 tap_ref3 vcm_q vssa sky130_fd_pr__res_high_po w=0.35 l=1380

* Coupling short
xinv_p cc_short_b cc_short vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_n cc_short_b cc_short vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_n inn cc_short out2 vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_p inn cc_short_b out2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_ref_n inp cc_short vcm_q vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_ref_p inp cc_short_b vcm_q vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire estimates
cw_inn inn vssa 5f
cw_inp inp vssa 5f
cw_tail tail vssa 5f
cw_tail_gate tail_gate vssa 3f
cw_mirror mirror vssa 3f
cw_ota_out ota_out vssa 5f
cw_out2 out2 vssa 10f
.ends gain2
