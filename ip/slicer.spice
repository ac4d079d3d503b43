* Pocwake data slicer
.subckt slicer out2 vcm_q flag flag_en ibias_slc vdda vssa

* Bias mirror, gate line decoupled to vdda
* gm/ID 10 at L 1: 5 uA in 4 um (gm/ID table)
xref ibias_slc ibias_slc vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 3.5 times the reference, a 17.5 uA tail, which holds the delay under 50 ns with the 40 mV window
xtail tail ibias_slc vdda vdda sky130_fd_pr__pfet_01v8 w=14 l=1 nf=7 ad=2.32 as=2.32 pd=18.32 ps=18.32
xcbias ibias_slc vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Reference lifted above vcm_q
* A copy of the bias current through poly lifts the reference by I R, so that the whole window lies above vcm_q and
* the undershoot at the end of a message leaves the slicer low. The same current is drawn back out of vcm_q, which
* would otherwise move by 0.1 V.
* 0.42/4 against the 4/1 diode: about 0.25 uA near gm/ID 15 (gm/ID table, pfet_01v8 L 2 row scaled by length)
xlift_src reference ibias_slc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreturn_src return ibias_slc vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.25 uA in 1 um at L 4 is near gm/ID 15 (gm/ID table, nfet_01v8 L 2 rows scaled by length)
xreturn_diode return return vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreturn vcm_q return vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 195 kohm, trimmed in simulation for a falling threshold of vcm_q + 31 mV at every corner
xlift reference vcm_q vssa sky130_fd_pr__res_high_po w=0.35 l=215

* Reference decoupling
* The pair's tail follows out2 and pushes it into the reference through the gate capacitance. 4 pF holds that to
* about 5 mV, and 1.8 pF keeps what passes the lift resistor off vcm_q.
xcref1 reference vssa sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcref2 reference vssa sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcref3 reference vssa sky130_fd_pr__cap_mim_m3_1 w=25.7 l=25.7
xcvcm vcm_q vssa sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Input pair, wells tied to the common source so that supply steps do not reach out2 and vcm_q through the wells
* 150 um2 a device for offset, as in gain2, and 0.083 uA/um at L 2.5 near gm/ID 15 (gm/ID table, L 2 rows)
xin_signal load_signal out2 tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
xin_ref load_ref reference tail tail sky130_fd_pr__pfet_01v8_lvt w=60 l=2.5 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* Loads with cross-coupled hysteresis
* 8.1 uA/um at L 2 when switched, near gm/ID 5 (gm/ID table: 8.58 uA/um), so the pair refers their mismatch down
xdiode_signal load_signal load_signal vssa vssa sky130_fd_pr__nfet_01v8 w=2.15 l=2 nf=5 ad=0.3741 as=0.3741 pd=4.32 ps=4.32
xdiode_ref load_ref load_ref vssa vssa sky130_fd_pr__nfet_01v8 w=2.15 l=2 nf=5 ad=0.3741 as=0.3741 pd=4.32 ps=4.32
* Seven fingers against the diode's five set the hysteresis, trimmed in simulation to 40 mV at tt (32 at ss, 49 at ff).
xcross_signal load_signal load_ref vssa vssa sky130_fd_pr__nfet_01v8 w=2.94 l=2 nf=7 ad=0.4872 as=0.4872 pd=5.68 ps=5.68
xcross_ref load_ref load_signal vssa vssa sky130_fd_pr__nfet_01v8 w=2.94 l=2 nf=7 ad=0.4872 as=0.4872 pd=5.68 ps=5.68

* Output stage
* two fifths of each diode, up to 7 uA, with the reference side pulling the decision up while out2 is above the window
xfollow_ref mirror load_ref vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
xfollow_signal decision load_signal vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=2 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84
* gm/ID 5 at L 1: up to 10 uA in 2 um (gm/ID table)
xpush_diode mirror mirror vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpush decision mirror vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold the decision low while flag_en is low, so that the node never floats into the buffer when the bias is off.
xclear decision flag_en_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output buffer
* minimum inverters, 5 fF load: 51 ps rising, 48 ps falling (inverter delay table)
xbuf1_p decision_b decision vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf1_n decision_b decision vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuf2_p slicer decision_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf2_n slicer decision_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Enable inverter
xen_p flag_en_b flag_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xen_n flag_en_b flag_en vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Level seen high since the enable
* NAND2 latch with 0.84 um devices, so that the stack pulls down like a minimum inverter (inverter delay table)
xseen_set_p1 seen_set_b flag_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_set_p2 seen_set_b slicer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_set_n1 seen_set_b flag_en seen_set_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_set_n2 seen_set_stack1 slicer vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_p1 seen seen_set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_p2 seen seen_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_n1 seen seen_set_b seen_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_n2 seen_stack1 seen_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_reset_p1 seen_b flag_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_reset_p2 seen_b seen vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_reset_n1 seen_b flag_en seen_reset_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xseen_reset_n2 seen_reset_stack1 seen vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Armed latch, set by the first falling edge after a high level
* Take the set from the buffered slicer itself, so that armed can only rise after the flag gate has seen slicer fall.
xlow_p slicer_b slicer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlow_n slicer_b slicer vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarmed_set_p1 armed_set_b seen vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_set_p2 armed_set_b slicer_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_set_n1 armed_set_b seen armed_set_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_set_n2 armed_set_stack1 slicer_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_p1 armed armed_set_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_p2 armed armed_b vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_n1 armed armed_set_b armed_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_n2 armed_stack1 armed_b vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_reset_p1 armed_b flag_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_reset_p2 armed_b armed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_reset_n1 armed_b flag_en armed_reset_stack1 vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarmed_reset_n2 armed_reset_stack1 armed vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Flag gate
* NAND3 with 1.26 um n devices for a stack of three
xgate_p1 flag_b slicer vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p2 flag_b armed vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_p3 flag_b flag_en vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgate_n1 flag_b slicer gate_stack1 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate_n2 gate_stack1 armed gate_stack2 vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xgate_n3 gate_stack2 flag_en vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* Wn 1 into the flag pin and its buffer, about 20 fF: 73 ps rising, 61 ps falling (inverter delay table)
xdrive_p flag flag_b vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n flag flag_b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire estimates
cw_load_signal load_signal vssa 3f
cw_load_ref load_ref vssa 3f
cw_reference reference vssa 5f
cw_decision decision vssa 2f
cw_armed armed vssa 2f
cw_flag flag vssa 10f
.ends slicer
