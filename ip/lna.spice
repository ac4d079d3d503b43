* Pocwake low-noise amplifier
.subckt lna rf_in lna_out lna_ref ibias_lna rf_en vdda vssa

* Enable buffer
* minimum inverters, 5 fF load: 51 ps rising (inverter delay table)
xenable1p en_b rf_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable1n en_b rf_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable2p en en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable2n en en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Header gate line
* The pass gate turns off while rf_en is low, so the pull-up holds the headers off without fighting the bias sink.
* The bias line's sink also starts the reference loop below, because it draws current from the headers' diode.
xpassn ibias_lna en header_gate vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpassp ibias_lna en_b header_gate vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* Vth 0.425 V at ff, 85 C keeps it to picoamperes when off (gm/ID table, pfet_01v8 at L 0.15)
xpullup header_gate en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.8 pF to vdda holds the headers' VSG through a supply edge
xgate_cap header_gate vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Threshold-referenced header bias
* The headers' current is VGS of bias_n1 over bias_res, so it stays near flat from ss to ff: nfet_01v8_lvt
* at L 2 and gm/ID 10 has VGS 0.633, 0.693 and 0.568 V at tt, ss and ff (gm/ID table), which follows
* res_high_po's own spread (+10% ss, -10% ff). The loop runs in lvt devices, since the headers' VSG of
* 1.17 V at ss (gm/ID table, pfet_01v8 at L 0.5) leaves no room to stack it under the header diode.
* diode of the loop, 14 uA at 0.35 uA/um and L 4, as 0.7 uA/um at L 2: gm/ID near 8 (gm/ID table, pfet_01v8_lvt L 2:
* 10 at 0.325 uA/um); L 4 and 160 um2 a device hold the copy's mismatch under 2 percent
xbias_pa loop_g loop_g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.62
* its copy feeds bias_n1 through a thick-threshold switch on its drain side, so the lvt copy cannot leak
* while disabled, and the switch's drop does not cut the copy's VSG
xbias_pb bias_s loop_g vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.62
xbias_sw bias_b en_b bias_s vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 14 uA at 0.43 uA/um and L 4, as 0.86 uA/um at L 2: gm/ID near 15 (gm/ID table, nfet_01v8_lvt L 2: 15 at
* 0.788 uA/um); 128 um2, interdigitated with bias_out
xbias_n1 bias_b bias_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=32 l=4 nf=8 ad=4.64 as=5.22 pd=36.64 ps=41.22
* follower into the resistor, at 0.75 uA/um for a low VGS (gm/ID table: 15 at 1.61 uA/um, L 1)
xbias_n2 loop_g bias_b bias_a vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=7.25 pd=42.9 ps=53.62
* about 0.6 V over 14 uA at tt; the body's 108 squares, not its contacts, set the value
xbias_res bias_a vssa vssa sky130_fd_pr__res_high_po w=0.35 l=38
* copy of bias_n1, 4 times, sinks 53 uA from the header diode (5 uA more come from ibias_lna)
xbias_out header_gate bias_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=128 l=4 nf=32 ad=18.56 as=19.14 pd=146.56 ps=151.14
* header diode, 12 fingers of the headers' 4 um: 58 uA in 48 um, the headers' current density of 1.2 uA/um
xbias_diode header_gate header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
* Loop compensation, 9 pF on its high-impedance node
xbias_cap0 bias_b vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbias_cap1 bias_b vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbias_cap2 bias_b vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbias_cap3 bias_b vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbias_cap4 bias_b vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Power-down: bias_b low, loop_g high
xbias_off bias_b en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_up loop_g en vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Start-up: while bias_a is low, start pulls loop_g down
* The pull-ups' current grows with vdda and fast PMOS, 0.38 to 1.15 uA, while the sense current falls with
* bias_a. The sense is therefore sized to sink at least 7.6 uA once the loop runs (operating point, ff,
* 1.98 V, 85 C with res high), seven times the pull-ups, so start sits under 10 mV at every corner.
xstart_up1 start en_b start_m vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_up2 start_m en_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the W/L of bias_n1 at half its length
xstart_sense start bias_a vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xstart_kick loop_g start vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_off start en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Current-source headers, fingers of the mirror's 4 um
* pfet_01v8 at L 0.5, for gm/gds 108 and picoamperes when off (Vth 0.87 V, gm/ID table)
* 266 fingers: 1.24 mA at tt (operating point of the schematic)
xheader1 rail1 header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=1064 l=0.5 nf=266 ad=154.28 as=155.44 pd=1141.1 ps=1149.7
* 52 fingers: 0.24 mA at tt, twice the first cut's, for the carrier at 915 and 950 MHz
xheader2 rail2 header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=208 l=0.5 nf=52 ad=30.16 as=31.32 pd=223.0 ps=231.6
* 13 fingers, a quarter of stage 2's header: 59 uA at tt
xheader_ref rail_ref header_gate vdda vdda sky130_fd_pr__pfet_01v8 w=52 l=0.5 nf=13 ad=7.54 as=8.7 pd=55.77 ps=64.35

* Virtual rail decoupling
* 20 pF in sixteen units, 20 ohm at 400 MHz against 1/gmp of 89 ohm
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
* 10.8 pF in six units, 37 ohm at 400 MHz against 1/gmp of 720 ohm
xrail2_cap0 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap1 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap2 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap3 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap4 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail2_cap5 rail2 vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 2.6 pF, near a quarter of stage 2's; layout/lna.py draws it as two equal squares, since the
* kit's generator stops at 30 um a side
xrail_ref_cap rail_ref vssa sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* Stage 1, matched to 50 ohm by its feedback resistor
* Both devices are lvt, because at ss their VGS of 0.69 V (n) and 0.66 V (p) leave the header 0.27 V of 1.62 V (gm/ID table).
* 1.25 mA at 2.3 uA/um, gm/ID near 18 (gm/ID table, L 0.35: 20 at 1.29 uA/um), at L 0.18 so gm1 Rs holds at ss
xamp1n stage1_out rf_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=540 l=0.18 nf=60 ad=78.3 as=80.91 pd=557.4 ps=575.98
* 2.6 uA/um: gm/ID near 9 at L 0.35 (gm/ID table: 10 at 2 uA/um)
xamp1p stage1_out rf_in rail1 rail1 sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=60 ad=69.6 as=71.92 pd=497.4 ps=514
* Feedback resistor, two strips of 1.1 squares in parallel, about 218 ohm at tt, of which the body is
* about 83 percent, so the poly's own spread and temperature coefficient set it, not the contacts
xfeedback1a stage1_out rf_in vssa sky130_fd_pr__res_high_po w=5.73 l=6.4
xfeedback1b stage1_out rf_in vssa sky130_fd_pr__res_high_po w=5.73 l=6.4

* Secondary protection behind the pad's primary clamp, a p-n junction to each rail, about 130 fF in all
* at rf_in's bias, which S11 at ff with res and cap high still carries with 1.3 dB to spare
* n+ in p-well to vssa: the kit diode, 70 um2
xesd_n vssa rf_in sky130_fd_pr__diode_pw2nd_05v5 area=70e12 perim=38e6
* p+ in n-well to vdda: the drain junctions of a PMOS held off with its gate on vdda, 16 strips of 15 um
* with 245 um of edge, 68 fF at 915 MHz like the 120 um2 diode_pd2nw_05v5 that it replaces; that diode's
* model hangs an internal node on rf_in through a series resistance of picoohms, which doubled ngspice's
* Newton iterations in every chain run (design notes)
xesd_p rf_in vdda vdda vdda sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=16 ad=34.8 as=39.15 pd=244.64 ps=275.22

* Interstage coupling, 3.2 pF in four units, 40 times stage 2's gate capacitance of 81 fF
xcouple0 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple1 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple2 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcouple3 stage1_out stage2_in sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Stage 2, self-biased, drives the detector
* Its own drain and gate capacitance loads lna_out as much as the drawn detector's 43 fF at 915 MHz, so the devices
* run at a high current density for speed rather than at the best gm/ID: 0.24 mA at 12 uA/um and L 0.25,
* gm/ID near 12 in the operating point, above the gm/ID table's L 0.35 row (10 at 13.9 uA/um, fT 12 GHz)
xamp2n lna_out stage2_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 8 uA/um: gm/ID near 6 at L 0.35, the lvt PMOS's shortest (gm/ID table: 5 at 11.7 uA/um, 10 at 2 uA/um)
xamp2p lna_out stage2_in rail2 rail2 sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
* 13 kohm, bias only, so stage 1 sees a light load
xfeedback2 lna_out stage2_in vssa sky130_fd_pr__res_high_po w=0.35 l=12.47

* Replica of stage 2 at a quarter of its current, input held by its own capacitor
* 1 of stage 2's 4 fingers at its current density (gm/ID table)
xrefn lna_ref ref_in vssa vssa sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrefp lna_ref ref_in rail_ref rail_ref sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* four times stage 2's feedback resistor
xfeedback_ref lna_ref ref_in vssa sky130_fd_pr__res_high_po w=0.35 l=51.65
* 0.8 pF, a quarter of the interstage coupling
xref_hold ref_in vssa sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends lna
