* Pocwake bias reference
.subckt bias bias_en ibias_lna ibias_det ibias_g1 ibias_g2 ibias_slc vcm_q vdda vssa

* Enable inverter
* minimum inverter, 20 fF load: 148 ps rising (inverter delay table)
* The PMOS is 0.25 um long because pfet_01v8 at 0.15 um leaks about 50 nA/um at ff, 85 C.
xenp enb bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb bias_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Constant-gm core, K = 4
* L 4 because the core's current moved 7% for 0.18 V of supply at L 1, through DIBL and
* channel-length modulation of the devices whose drains follow vdda.
* gm/ID near 19 at L 4, tt: 0.15 uA/um, the L 2 row's 0.251 uA/um at gm/ID 20 halved (gm/ID table)
xcore1 vbn vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* four copies of the diode device set K
xcore2a vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcore2b vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcore2c vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xcore2d vbp vbn ndeg vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
* n Vt ln 4 over R sets 4.8 uA at tt; length trimmed in simulation
xrdeg ndeg vssa vssa sky130_fd_pr__res_high_po w=0.69 l=23.7
* gm/ID near 10 at L 4, tt: 0.18 uA/um, the L 2 row's 0.325 uA/um halved (gm/ID table)
xcore3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=26.8 l=4 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94
xcore4 vbn vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=26.8 l=4 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94

* Decouple the gate lines to their rails
xcbn vbn vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Start-up
* two long pull-ups in series keep the sense current under 0.5 uA (gm/ID table, pfet_01v8 at L 2, scaled to 16)
xstart1 sense enb smid vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart1b smid enb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* lvt so that vbn of 0.45 V at ff, 85 C still sinks tens of uA (gm/ID table, nfet_01v8_lvt at L 0.5)
xstart2 sense vbn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xstart3 vbp sense vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart4 sense enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Power-down of the core
xoffn vbn enb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoffp vbp bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Current sinks, one a block, copies of the diode device
xsink_lna ibias_lna vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_det ibias_det vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_g1 ibias_g1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_g2 ibias_g2 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink_slc ibias_slc vbn vssa vssa sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Pull every line to vdda while disabled, which shuts the mirrors in the blocks
xup_lna ibias_lna bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_det ibias_det bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_g1 ibias_g1 bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_g2 ibias_g2 bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_slc ibias_slc bias_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Common-mode reference, a mirrored current into poly
xcm_src ncm vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt w=26.8 l=4 nf=4 ad=3.886 as=5.829 pd=27.96 ps=41.94
* 0.55 V at 5 uA
xrcm ncm vssa vssa sky130_fd_pr__res_high_po w=0.35 l=125
xccm ncm vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* filter, about 1.8 MHz; the blocks add about 7 pF on vcm_q
xrcf ncm vcm_q vssa sky130_fd_pr__res_high_po w=0.35 l=54
xccf vcm_q vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends bias
