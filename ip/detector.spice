* Pocwake square-law detector pair
.subckt detector lna_out lna_ref det_out rep_out trim2 trim1 trim0 ibias_det rf_en vdda vssa

* Trim inverters
xt0p trim0_b trim0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt0n trim0_b trim0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p trim1_b trim1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt1n trim1_b trim1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p trim2_b trim2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xt2n trim2_b trim2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Bias mirror input, gate line decoupled to vdda
* eight units of 0.43 um: 5 uA at 1.45 uA/um is gm/ID near 9 at L 1 (gm/ID table)
xref ibias_det ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=3.44 l=1 nf=8 ad=0.4988 as=0.6235 pd=5.76 ps=7.2
xdecp ibias_det vdda sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* holds the line at vdda while rf_en is low
xoff ibias_det rf_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Detector current legs
* 0.625 uA units: a 1.875 uA base and 0.625, 1.25 and 2.5 uA legs give 1.875 to 6.25 uA a side
xdbase ndet ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=1.29 l=1 nf=3 ad=0.2494 as=0.2494 pd=2.88 ps=2.88
xdleg0 dl0 ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=0.43 l=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
xdsw0 ndet trim0_b dl0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdleg1 dl1 ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1 nf=2 ad=0.1247 as=0.2494 pd=1.44 ps=2.88
xdsw1 ndet trim1_b dl1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdleg2 dl2 ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=1.72 l=1 nf=4 ad=0.2494 as=0.3741 pd=2.88 ps=4.32
xdsw2 ndet trim2_b dl2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Replica current legs, the same devices
xrbase nrep ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=1.29 l=1 nf=3 ad=0.2494 as=0.2494 pd=2.88 ps=2.88
xrleg0 rl0 ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=0.43 l=1 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
xrsw0 nrep trim0_b rl0 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrleg1 rl1 ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=0.86 l=1 nf=2 ad=0.1247 as=0.2494 pd=1.44 ps=2.88
xrsw1 nrep trim1_b rl1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrleg2 rl2 ibias_det vdda vdda sky130_fd_pr__pfet_01v8 w=1.72 l=1 nf=4 ad=0.2494 as=0.3741 pd=2.88 ps=4.32
xrsw2 nrep trim2_b rl2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Square-law devices
* 0.19 to 0.63 uA/um at L 0.5, gm/ID 21 to 24 over the trim range (gm/ID table), drawn about a shared drain
xdiode ndet ndet vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.9 pd=11.16 ps=22.32
xrdiode nrep nrep vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=4 ad=1.45 as=2.9 pd=11.16 ps=22.32

* Coupling, 0.33 pF
* The top plate faces the diode node, so the bottom plate's 4 fF to the substrate loads lna_out instead.
* Cc/gm at code 0 is 8 ns at tt and 9 ns at ss, past the 5 ns bound. The supply ripple that this passes stays
* near 0.02 mV a path, because the headers leave only 0.5 mV of it at lna_out.
xccdet ndet lna_out sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xccrep nrep lna_ref sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* Carrier filters
* 18 kohm into 0.4 pF, well above the LNA's 1 kohm at the carrier, with less noise than the diode at code 0
xrfdet ndet dmid vssa sky130_fd_pr__res_high_po w=0.69 l=37
xcfdet dmid vssa sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
xrfrep nrep rmid vssa sky130_fd_pr__res_high_po w=0.69 l=37
xcfrep rmid vssa sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1
* second section, 2 kohm into 1 pF, for 40 dB at 400 MHz in all
xr2det dmid det_out vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xc2det det_out vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xr2rep rmid rep_out vssa sky130_fd_pr__res_high_po w=1.41 l=7.5
xc2rep rep_out vssa sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

.ends detector
