* Pocwake bias reference
.subckt bias bias_en ibias_lna ibias_det ibias_g1 ibias_g2 ibias_slc vcm_q vdda vssa

* Enable inverter
* minimum inverter, 20 fF load: 148 ps rising (inverter delay table)
xenp bias_en_b bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn bias_en_b bias_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Constant-gm core, K = 4
* The core is 4 um long, because at L 1 DIBL and channel-length modulation moved its current 7% for 0.18 V of supply.
* gm/ID near 19 at L 4: 0.15 uA/um, the L 2 row's 0.251 uA/um at gm/ID 20 halved (gm/ID table)
xcore1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* four copies of the diode device set K
xcore2a vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcore2b vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcore2c vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcore2d vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* n Vt ln 4 over R sets 4.8 uA at tt, length trimmed in simulation
xrdeg ndeg vssa vssa sky130_fd_pr__res_high_po w=0.69 l=23.7
* gm/ID near 10 at L 4: 0.18 uA/um, the L 2 row's 0.325 uA/um halved (gm/ID table)
xcore3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=26.8 l=4 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94
xcore4 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=26.8 l=4 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94

* Gate line decoupling
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Start-up
* two long pull-ups in series hold the sense current under 0.5 uA (gm/ID table, pfet_01v8 L 2 row scaled to 16)
xstart1 sense bias_en_b smid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart1b smid bias_en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt, so that vbn of 0.45 V at ff, 85 C still sinks tens of uA (gm/ID table, nfet_01v8_lvt at L 0.5)
xstart2 sense vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart3 vbp sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart4 sense bias_en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Core power-down
xoffn vbn bias_en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Current sinks, copies of the diode device
xsink_lna ibias_lna vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_det ibias_det vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_g1 ibias_g1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_g2 ibias_g2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_slc ibias_slc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Line pull-ups, which shut the blocks' mirrors while disabled
xup_lna ibias_lna bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_det ibias_det bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_g1 ibias_g1 bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_g2 ibias_g2 bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_slc ibias_slc bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-mode reference
xcm_src ncm vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=26.8 l=4 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94
* 0.55 V at 5 uA
xrcm ncm vssa vssa sky130_fd_pr__res_high_po w=0.35 l=125
xccm ncm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* filter near 1.8 MHz with the blocks' 7 pF on vcm_q
xrcf ncm vcm_q vssa sky130_fd_pr__res_high_po w=0.35 l=54
xccf vcm_q vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
