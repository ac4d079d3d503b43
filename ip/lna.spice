* Pocwake low-noise amplifier
.subckt lna rf_in lna_out lna_ref ibias_lna rf_en vdda vssa

* Enable buffer
* minimum inverters, 5 fF load: 51 ps rising (inverter delay table)
xenable1p en_b rf_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable1n en_b rf_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable2p en en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable2n en en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias mirror input
* 5 uA in 4 um is 1.25 uA/um, gm/ID near 12 at L 0.5 (gm/ID table: 10 at 2.25 uA/um)
xmirror ibias_lna ibias_lna vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Header gate line
* The pass gate turns off while rf_en is low, so the pull-up holds the headers off without fighting the bias sink,
* and the mirror stays at its bias for the next enable.
xpassn ibias_lna en header_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp ibias_lna en_b header_gate vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Vth 0.425 V at ff, 85 C keeps it to picoamperes when off (gm/ID table, pfet_01v8 at L 0.15)
xpullup header_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.8 pF to vdda holds the headers' VSG through a supply edge
xgate_cap header_gate vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Current-source headers, fingers of the mirror's 4 um
* pfet_01v8 at L 0.5, for gm/gds 108 and picoamperes when off (Vth 0.87 V, gm/ID table)
* 266 fingers: 1.25 mA at tt, at most 1.9 mA at ff
xheader1 rail1 header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=1064 l=0.5 nf=266 ad=154.28 as=155.44 pd=1141.1 ps=1149.7
* 24 fingers: 0.11 mA at tt
xheader2 rail2 header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=24 ad=13.92 as=15.08 pd=103 ps=111.5
* 6 fingers, a quarter of stage 2's header
xheader_ref rail_ref header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* Virtual rail decoupling
* 20 pF in sixteen units, 20 ohm at 400 MHz against 1/gmp of 78 ohm
xrail1_cap0 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap1 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap2 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap3 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap4 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap5 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap6 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap7 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap8 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap9 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap10 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap11 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap12 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap13 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap14 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrail1_cap15 rail1 vssa sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* 7.2 pF, 55 ohm at 400 MHz against 1/gmp of 790 ohm
xrail2_cap0 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap1 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap2 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap3 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 1.8 pF, a quarter of stage 2's
xrail_ref_cap rail_ref vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Stage 1, matched to 50 ohm by its feedback resistor
* Both devices are lvt, because at ss their VGS of 0.69 V (n) and 0.66 V (p) leave the header 0.27 V of 1.62 V (gm/ID table).
* 1.25 mA at 2.3 uA/um, gm/ID near 18 (gm/ID table, L 0.35: 20 at 1.29 uA/um), at L 0.18 so gm1 Rs holds at ss
xamp1n stage1_out rf_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=540 l=0.18 nf=60 ad=78.3 as=80.91 pd=557.4 ps=575.98
* 2.6 uA/um: gm/ID near 9 at L 0.35 (gm/ID table: 10 at 2 uA/um)
xamp1p stage1_out rf_in rail1 rail1 sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=60 ad=69.6 as=71.92 pd=497.4 ps=514
* 274 ohm sets Rin near 50 ohm with gm1 of 36 mS
xfeedback1 stage1_out rf_in vssa sky130_fd_pr__res_high_po w=2.85 l=1.145

* Interstage coupling, 3.2 pF in four units, 17 times stage 2's gate capacitance
xcouple0 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple1 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple2 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple3 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Stage 2, self-biased, drives the detector
* 0.11 mA at 2.2 uA/um: gm/ID near 18 at L 0.35 (gm/ID table: 20 at 1.29 uA/um)
xamp2n lna_out stage2_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=52 l=0.35 nf=8 ad=7.54 as=9.425 pd=54.32 ps=67.9
* 1.3 uA/um: gm/ID near 11 at L 0.35 (gm/ID table: 10 at 2 uA/um)
xamp2p lna_out stage2_in rail2 rail2 sky130_fd_pr__pfet_01v8_lvt w=88 l=0.35 nf=8 ad=12.76 as=15.95 pd=90.32 ps=112.9
* 13 kohm, bias only, so stage 1 sees a light load
xfeedback2 lna_out stage2_in vssa sky130_fd_pr__res_high_po w=0.35 l=12.47

* Replica of stage 2 at a quarter of its current, input held by its own capacitor
* 2 of stage 2's 8 fingers at its current density (gm/ID table)
xrefn lna_ref ref_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=13 l=0.35 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
xrefp lna_ref ref_in rail_ref rail_ref sky130_fd_pr__pfet_01v8_lvt w=22 l=0.35 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
* four times stage 2's feedback resistor
xfeedback_ref lna_ref ref_in vssa sky130_fd_pr__res_high_po w=0.35 l=51.65
* 0.8 pF, a quarter of the interstage coupling
xref_hold ref_in vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends lna
