# Pocwake wake-up receiver datasheet

Pocwake is an always-listening wake-up receiver hard macro on SKY130. It detects a carrier between 400 and 950 MHz, amplitude-modulated at 50% by a 700 kHz tone, and reproduces the tone on its flag, so that your digital core can wake on it. It runs from 1.62 to 1.98 V between -20 and 85 C. Every analog block is transistor-level SPICE on the PDK's devices, and a SystemVerilog sequencer clocked at 1 MHz brings the chain up and blanks the flag until it has settled.

## Block diagram

```
 50 ohm source ── off-chip DC block ── rf_in (300 fF pad)

 rf_in ── LNA stage 1 ── C ── LNA stage 2 ── lna_out ── Cc ── detector ── RC ── det_out ──┐
                              stage 2 copy ─ lna_ref ── Cc ── replica ─── RC ── rep_out ──┴── gain1 ── out1 ── gain2 ── out2 ── slicer ── flag

 bias ── ibias lines and vcm_q to every block
 trim[2:0] ── detector and replica current
 en, rst_b, clk ── pocwake_seq ── bias_en, rf_en, cc_short, flag_en (through sky130_fd_sc_hd__buf_2 cells)
```

The LNA is two current-reuse inverter stages with resistive shunt feedback, matched to 50 ohm without coils. Each stage takes its current from a PMOS header that also serves as its power-down switch. A loop inside the LNA biases the headers with the threshold voltage of an lvt NMOS across a res_high_po resistor, whose spread it follows, so the current stays near flat from ss to ff. A start-up branch brings that loop out of its zero-current state and is off once the loop runs. Stage 2 runs at a high current density, because its own capacitance loads lna_out at the top of the band. The detector is a diode-connected nfet_01v8_lvt in weak inversion, AC-coupled from lna_out and held by a current that the trim code sets. Its replica is fed from lna_ref, a quarter-scale copy of the LNA's second stage that carries no carrier, so supply and bias disturbances reach both paths alike and gain1 subtracts them. gain1 amplifies rep_out - det_out, gain2 inverts, and the slicer compares out2 with a reference lifted above vcm_q. The flag is the slicer's output gated by an armed latch, which sets on the first falling slicer edge after flag_en rises, so unblanking never makes a runt.

## Pins

The analog core is the subcircuit `pocwake` in `ip/pocwake.spice`.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| rf_in | input | vdda | RF input, 50 ohm. Connect it through an off-chip DC block (100 pF in the testbenches). The pad adds 300 fF. |
| flag | output | vdda | Wake flag. It follows the 700 kHz tone while a carrier is present and is held low while flag_en is low. The testbenches load it with a sky130_fd_sc_hd__buf_2. |
| bias_en | input | vdda | High turns on the bias reference. Low turns off every branch of the core. |
| rf_en | input | vdda | High enables the LNA headers and the detector currents. |
| cc_short | input | vdda | High shorts the gain stages' feedback capacitors and holds their inputs at vcm_q. |
| flag_en | input | vdda | High unblanks the flag. The armed latch clears while it is low. |
| trim2, trim1, trim0 | input, static | vdda | Detector current code k = 4 trim2 + 2 trim1 + trim0, giving 1.875 + 0.625 k uA a side. |
| vdda | supply | | 1.62 to 1.98 V. |
| vssa | ground | | Analog ground. |

rf_in carries only secondary protection inside the LNA cell: a sky130_fd_pr__diode_pw2nd_05v5 of 70 um2 from vssa to rf_in, and from rf_in to vdda the p+ to n-well drain junctions of a pfet_01v8 (240 um in 16 strips, L 0.5) whose gate, source and well sit on vdda, so it stays off; about 130 fF together. They also serve as the antenna diode of the route from the pad. The macro assumes that the chip's analog pad holds the primary clamp: a diode from the pad to each of vdda and vssa that carries a 2 kV HBM pulse (about 1.3 A), and an active clamp between vdda and vssa. No series resistor sits between the pad and the secondary diodes, because it would add noise ahead of the first stage, so the pad's clamp must hold the pin within the diodes' forward drop of the rails during a discharge.

The sequencer is the module `pocwake_seq` in `rtl/pocwake_seq.sv`. Its outputs reach the control pins above through sky130_fd_sc_hd__buf_2 cells.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| clk | input | vccd | 1 MHz clock. |
| rst_b | input | vccd | Asynchronous reset, active low. It clears the sequencer to OFF without a clock. |
| en | input | vccd | Enable request. Low clears the sequencer to OFF asynchronously, and its rising edge is synchronised by two flip-flops. |
| bias_en, rf_en, cc_short, flag_en | output | vccd | Control of the analog core, one output each, registered together with the state. |
| vccd | supply | | 1.62 to 1.98 V, the same level as vdda. |
| vssd | ground | | Digital ground. |

The testbenches feed vdda and vccd from the same voltage through separate 1 ohm board resistances, and tie vssa and vssd together.

## Operation

Tie the trim pins to the committed code, hold rst_b high and raise en. The sequencer then steps through its states on the rising edges of clk. Durations are RTL parameters (BIAS_CYCLES, RF_CYCLES, SETTLE_CYCLES).

| State | bias_en | rf_en | cc_short | flag_en | Held for (1 MHz clock cycles) |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | while rst_b or en is low, then 2 to 3 cycles after en rises |
| BIAS | 1 | 0 | 1 | 0 | 4 |
| RF | 1 | 1 | 1 | 0 | 4 |
| SETTLE | 1 | 1 | 0 | 0 | 3 |
| RUN | 1 | 1 | 0 | 1 | until en falls or rst_b is asserted |

The bias settles during BIAS and the LNA during RF, while cc_short holds the gain stages at vcm_q. SETTLE lets the coupling capacitors charge with the chain running. flag_en rises on the 14th clock edge after en, which is 13 to 14 us after en depending on the clock's phase. The enable_to_flag row below gives the delay to the first correct flag edge at each corner, with the carrier already present.

While listening, the flag rises once and falls once in every modulation period. It is high while out2 is above the slicer's window, which lies wholly above vcm_q, and because gain2 inverts, that is in the envelope's troughs. When a message's carrier stops, out2 makes one last excursion through the window, undershoots below vcm_q and comes to rest below the window, so the flag returns low within the message_end rows' limit and stays low.

To power the macro down, pull en low. The sequencer clears to OFF at once without a clock, bias_en and rf_en fall, and the flag is driven low. A supply square wave of 30 mVpp at 700 kHz makes no flag edge while the chain listens with no carrier (supply_noise rows).

## Trim code

The detector and its replica each carry 1.875 + 0.625 k uA for code k from a 5 uA bias line. Conversion of the 700 kHz tone peaks at one current. Below it, the baseband pole of the diode and the carrier filter cuts the tone, and above it the diode leaves weak inversion. The code is chosen once at tt and held at every corner.

The committed code is 2 (3.125 uA a side), tied by sky130_fd_sc_hd__conb_1 cells in `bench/trim_code.inc`. It is the code of largest conversion at 950 MHz that the trim bench found at tt. To choose it again after a change to the LNA, the detector or its filter, run `make trim`, which rewrites `bench/trim_code.inc`, and then `make conversion` to see how the maximum moves at ss and ff (`doc/conversion.md`). The trim_code_committed row fails while the committed code differs from the bench's choice at tt. Note that the lowest codes are the noisiest, because the pair's noise grows as its current falls, so the slicer noise row is held at every code.

## Electrical characteristics

Figures are given at three corners: tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, resistors and capacitors low). Min and Max are the least and greatest of the corners that the row names, with the corner in parentheses, and Typ is tt. For mismatch samples, Min and Max span the samples. n/a marks a figure that the row does not ask for, because the specification holds it at one corner only or it is a logic row.

The Netlists column says what each bench simulated. In the chain benches the lna, detector and bias are extracted from their layout with parallel fingers merged, while gain1, gain2 and the slicer are schematics with estimated wire loads (15 to 60 fF a net, in `ip/pocwake.spice`). Note that signoff labels these rows "on the schematic", because some blocks of each bench are still schematics. Model rows come from the Verilog-A model.

<!-- begin characteristics, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the clean-clone CI run of commit 12a5dfc. Rerun it rather than edit between the markers.

| Row | Parameter | Conditions | Min | Typ | Max | Unit | Limit | Status | Bench | Netlists |
|---|---|---|---|---|---|---|---|---|---|---|
| wake_403 | From a settled start, missing plus extra flag edges over 8 modulation cycles, -40 dBm carrier at 403 MHz | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met | wake_403 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| wake_915 | From a settled start, missing plus extra flag edges over 8 modulation cycles, -40 dBm carrier at 915 MHz | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met | wake_915 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| wake_950_typical | From a settled start, missing plus extra flag edges over 8 modulation cycles, -40 dBm carrier at 950 MHz | tt only | n/a | 0 (tt) | n/a | edges | at most 0 | met | wake_950 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| enable_to_flag | Enable to the first correct flag edge, -40 dBm at 403 MHz, sequencer acting | tt, ss, ff | 14.23 (tt) | 14.23 | 15.6 (ff) | us | at most 25 | met | wakeup | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| s11 | Worst S11 from 400 to 950 MHz through the DC block and the 300 fF pad, extracted core | tt, ss, ff | -18.5 (ss) | -16.88 | -14.99 (ff) | dB | at most -10 | met | s11 | lna, detector, bias extracted |
| supply_noise | Flag edges over 20 cycles of a 30 mVpp, 700 kHz supply square wave with 1 ns edges, no RF | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met | supply | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| supply_noise_mismatch | The same, in each of 30 mismatch samples at the typical corner | 30 mismatch samples at tt | 0 | n/a | 0 | edges | at most 0 | met | supply | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| active_current | Active supply current of the analog blocks | tt only | n/a | 1.756 (tt) | n/a | mA | at most 4 | met | current | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| powerdown_current | Power-down supply current of the analog blocks, taken from a transient | ff only | n/a | 0.05085 (ff) | n/a | uA | at most 1 | met | current | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| lna_stability | Least Edwards-Sinsky mu of the LNA two-port from 1 MHz to 20 GHz | tt, ss, ff | 1.024 (ss) | 1.026 | 1.03 (ff) |  | at least 1 | met | lna_stability | lna, detector, bias extracted |
| gain1_stability | Loop phase margin of the first gain stage, loaded by the second | tt, ss, ff | 107.2 (ff) | 109.4 | 115.7 (ss) | deg | at least 60 | met | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain2_stability | Loop phase margin of the second gain stage, loaded by the slicer | tt, ss, ff | 108.5 (tt) | 108.5 | 110 (ss) | deg | at least 60 | met | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| bias_startup | Bias current within 2% of final after the supply ramp or the enable, the later of the two cases | tt, ss, ff | 0.959 (ff) | 1.56 | 2.442 (ss) | us | at most 3 | met | startup | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| lna_startup | LNA output within 10 mV of its operating point after its enable | tt, ss, ff | 0.3712 (ff) | 0.481 | 0.81 (ss) | us | at most 2 | met | startup | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| model_agreement | Detector pseudo-differential 700 kHz amplitude, model against transistors, -50 to -30 dBm at 403 MHz | tt only | n/a | 1.372 (tt) | n/a | dB | at most 1.5 | met | model | Verilog-A model against lna, detector, bias extracted; gain1, gain2, slicer schematic, from which it is fitted |
| sequencer_bench | Failed checks of the self-checking sequencer bench | logic, no analog corner | n/a | 0 | n/a | checks | at most 0 | met | seq_bench | RTL in Icarus, cocotb bench |
| sequencer_bench_checks | Checks that the sequencer bench made | logic, no analog corner | n/a | 7744 | n/a | checks | at least 100 | met | seq_bench | RTL in Icarus, cocotb bench |
| sequencer_reset | Sequencer outputs unknown after reset in Icarus | logic, no analog corner | n/a | 0 | n/a | outputs | at most 0 | met | seq_reset | RTL in Icarus |
| sequencer_reset_checks | Sequencer outputs that the reset test checked | logic, no analog corner | n/a | 56 | n/a | outputs | at least 5 | met | seq_reset | RTL in Icarus |
| sequencer_setup_slack | Worst setup slack at the slow and fast corners, 5% derate | logic, no analog corner | n/a | 19.01 | n/a | ns | at least 0 | met | seq_flow | routed sequencer (OpenROAD, sky130_fd_sc_hd) |
| sequencer_hold_slack | Worst hold slack at the slow and fast corners, 5% derate | logic, no analog corner | n/a | 0.1 | n/a | ns | at least 0 | met | seq_flow | routed sequencer (OpenROAD, sky130_fd_sc_hd) |
| sequencer_route | Routing and DRC violations of the routed sequencer | logic, no analog corner | n/a | 0 | n/a | violations | at most 0 | met | seq_flow | routed sequencer (OpenROAD, sky130_fd_sc_hd) |
| sequencer_leakage | Sequencer leakage from the flow's power report | logic, no analog corner | n/a | 871 | n/a | nW | no limit | measured (stretch) | seq_flow | routed sequencer (OpenROAD, sky130_fd_sc_hd) |
| sensitivity_46 | Missing plus extra flag edges over 8 modulation cycles, -46 dBm carrier at 915 MHz | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met (stretch) | sens_46 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| square_law_range | Input range whose detector output lies within 1 dB of a unit-slope fit, on the model | tt only | n/a | 24 (tt) | n/a | dB | at least 35 | missed (stretch) | model_law | Verilog-A model, fitted from lna, detector, bias extracted; gain1, gain2, slicer schematic |
| wake_950_corners | From a settled start, missing plus extra flag edges over 8 modulation cycles, -40 dBm carrier at 950 MHz, every corner | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met | wake_950 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| lna_gain_403 | Voltage gain from the rf_in pin to lna_out at 403 MHz, v(lna_out)/v(rf_in), loaded by the detector | tt, ss, ff | 28.56 (ff) | 32.17 | 34.12 (ss) | dB | at least 16 | met | lna_ac | lna, detector, bias extracted |
| lna_gain_950 | Voltage gain from the rf_in pin to lna_out at 950 MHz, v(lna_out)/v(rf_in), loaded by the detector | tt, ss, ff | 25.69 (ff) | 28.5 | 29.74 (ss) | dB | at least 16 | met | lna_ac | lna, detector, bias extracted |
| lna_gm_rs | First-stage transconductance times the 50 ohm source resistance, from Y21 - Y12 of stage 1 at 10 MHz | tt, ss, ff | 1.728 (ff) | 1.833 | 1.854 (ss) |  | at least 1.5 | met | lna_ac | lna, detector, bias extracted |
| lna_current | LNA supply current at the operating point. The current budget gives the LNA 1.6 mA at tt and at most 2 mA at every corner | tt, ss, ff | 1.386 (ss) | 1.625 | 1.84 (ff) | mA | at most 2 | met | lna_ac | lna, detector, bias extracted |
| lna_current_mismatch | LNA supply current at the operating point in each of 30 mismatch samples | 30 mismatch samples at tt | 1.775 | n/a | 1.914 | mA | at most 2 | met | lna_ac | lna, detector, bias extracted |
| lna_gm_rs_mismatch | First-stage transconductance times the 50 ohm source resistance, from Y21 - Y12 of stage 1 at 10 MHz, in each of 30 mismatch samples | 60 mismatch samples at tt | 1.674 | n/a | 1.931 |  | at least 1.5 | met | lna_ac | lna, detector, bias extracted |
| active_current_corners | Active supply current of the analog blocks at every corner, the locked row's 4 mA | tt, ss, ff | 1.483 (ss) | 1.756 | 2.021 (ff) | mA | at most 4 | met | current | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| onset_to_flag | Carrier onset while listening to the first correct flag edge, -40 dBm at 403 MHz | tt, ss, ff | 2.291 (ff) | 2.37 | 2.449 (ss) | us | at most 20 | met | onset | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| supply_ripple_out2 | Supply-induced excursion of out2 about vcm_q, rectified part included, with the flag armed and the slicer low | tt, ss, ff | 3.655 (tt) | 3.655 | 4.982 (ss) | mV | at most 8 | met | supply | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| message_end_low | Time from the end of a -40 dBm message to the flag's last fall, worst of three envelope phases at the end | tt, ss, ff | 1.632 (ff) | 2.113 | 2.739 (ss) | us | at most 5 | met | message_end | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| message_end_edges | Flag edges from 5 to 25 us after the end of a -40 dBm message, summed over three envelope phases at the end | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met | message_end | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| message_end_46_low | Time from the end of a -46 dBm message to the flag's last fall, worst of three envelope phases at the end | tt, ss, ff | 1.209 (ff) | 1.56 | 1.909 (ss) | us | at most 5 | met | message_end_46 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| message_end_46_edges | Flag edges from 5 to 25 us after the end of a -46 dBm message, summed over three envelope phases at the end | tt, ss, ff | 0 (tt) | 0 | 0 (tt) | edges | at most 0 | met | message_end_46 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| slicer_noise | Estimate from .noise: rms noise at the slicer input, 100 kHz to 2 MHz, worst trim code | tt, ss, ff | 2.08 (ss) | 2.324 | 2.466 (ff) | mV | at most 3 | met | noise | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| trim_code_committed | Distance of the committed trim code from the trim bench's choice at tt | tt only | n/a | 0 (tt) | n/a | codes | at most 0 | met | trim | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| detector_tone | 700 kHz tone at rep_out - det_out, peak, -40 dBm at 403 MHz, committed code. The limit lies 5.6 dB below the worst corner of the clean-clone CI run of commit 6f9227f, 12.355 mV at ff, which is about 2.8 dB of carrier, so a tone halved by a weaker LNA or detector fails | tt, ss, ff | 13.84 (ff) | 26.76 | 33.52 (ss) | mV | at least 6.5 | met | detector_tone | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain1_fit | gain1's mid-band gain as the model fits it from the gain bench, every corner. The design gives 16.5 dB, and 2 dB either way moves out2's lobe at -46 dBm past the slicer's window or the noise past 3 mV | tt, ss, ff | 16.3 (ff) | 16.46 | 16.51 (ss) | dB | at least 14.5, at most 18.5 | met | model_law | Verilog-A model, fitted from lna, detector, bias extracted; gain1, gain2, slicer schematic |
| sequencer_leakage_fast_hot | Sequencer leakage at the flow's fast_hot corner (ff, 1.95 V, 100 C), the kit's nearest library to the power-down row's ff, 1.98 V, 85 C. It comes from vccd, apart from the analog blocks' current.powerdown_ua | logic, no analog corner | n/a | 871 | n/a | nW | no limit | measured (stretch) | seq_flow | routed sequencer (OpenROAD, sky130_fd_sc_hd) |
<!-- end characteristics -->

The figures below are printed by the same benches and held to no limit.

<!-- begin further, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the clean-clone CI run of commit 12a5dfc. Rerun it rather than edit between the markers.

| Parameter | Conditions | Min | Typ | Max | Unit | Bench | Netlists |
|---|---|---|---|---|---|---|---|
| Carrier at lna_out, -40 dBm at 403 MHz | tt, ss, ff | 78.44 (ff) | 117.3 | 147.2 (ss) | mV peak | wake_403 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Carrier at lna_out, -40 dBm at 915 MHz | tt, ss, ff | 55.29 (ff) | 75.52 | 88.06 (ss) | mV peak | wake_915 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Carrier at lna_out, -40 dBm at 950 MHz | tt, ss, ff | 53.88 (ff) | 73.21 | 85.06 (ss) | mV peak | wake_950 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Carrier at lna_out, -46 dBm at 915 MHz | tt, ss, ff | 27.63 (ff) | 37.53 | 43.68 (ss) | mV peak | sens_46 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Smaller lobe of out2 about vcm_q, -40 dBm at 403 MHz | tt, ss, ff | 389.8 (ff) | 531.1 | 531.1 (tt) | mV | wake_403 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Smaller lobe of out2 about vcm_q, -40 dBm at 915 MHz | tt, ss, ff | 323.1 (ff) | 478.4 | 478.4 (tt) | mV | wake_915 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Smaller lobe of out2 about vcm_q, -40 dBm at 950 MHz | tt, ss, ff | 314.7 (ff) | 473.9 | 473.9 (tt) | mV | wake_950 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Smaller lobe of out2 about vcm_q, -46 dBm at 915 MHz | tt, ss, ff | 110.2 (ff) | 221.8 | 297 (ss) | mV | sens_46 | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Power-down current of the analog blocks | tt, ss, ff | 0.002423 (ss) | 0.00256 | 0.05085 (ff) | uA | current | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| LNA output impedance at the carrier | tt, ss, ff | 1576 (ff) | 1693 | 1760 (ss) | ohm | lna_ac | lna, detector, bias extracted |
| gain1 high-pass corner | tt, ss, ff | 109.5 (ss) | 133.1 | 164.7 (ff) | kHz | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain1 low-pass corner, loaded by gain2 | tt, ss, ff | 1.844 (ss) | 2.366 | 3.065 (ff) | MHz | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain2 high-pass corner | tt, ss, ff | 109.5 (ss) | 131.3 | 155.7 (ff) | kHz | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain2 low-pass corner, loaded by the slicer | tt, ss, ff | 2.156 (ss) | 2.216 | 2.413 (ff) | MHz | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain1 loop unity-gain frequency | tt, ss, ff | 12.62 (ss) | 14.67 | 15.78 (ff) | MHz | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| gain2 loop unity-gain frequency | tt, ss, ff | 2.314 (ff) | 2.578 | 2.867 (ss) | MHz | gain_stability | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Detector tone at the committed code, 403 MHz, trim bench | tt only | n/a | 26.76 (tt) | n/a | mV | trim | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Detector tone at the committed code, 950 MHz, trim bench | tt only | n/a | 13.3 (tt) | n/a | mV | trim | lna, detector, bias extracted; gain1, gain2, slicer schematic |
| Detector pair noise at the committed code, estimate from .noise | tt only | n/a | 37.33 (tt) | n/a | uV rms | trim | lna, detector, bias extracted; gain1, gain2, slicer schematic |
<!-- end further -->

## Noise at the slicer

ngspice has no periodic noise analysis and its devices are silent in a transient, so the noise at the slicer is an estimate from .noise. The noise bench linearises the listening chain at its operating point for each of the eight trim codes and integrates the noise between out2 and the slicer's reference from 100 kHz to 2 MHz. The detector's mixing of RF noise is left out. The slicer's hysteresis is its rising less its falling threshold as the model_law bench fits them, from the slicer alone under a slow ramp on out2 at each corner. margin_sigma is the falling threshold's 31 mV above vcm_q, less 8 mV of supply ripple and 8 mV of offset, divided by the worst code's noise.

<!-- begin noise, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the clean-clone CI run of commit 12a5dfc. Rerun it rather than edit between the markers.

| Corner | Noise at the slicer, worst code (mV rms, estimate) | Worst code | Least over the codes (mV rms) | Hysteresis (mV, model_law fit) | Hysteresis / noise | margin_sigma |
|---|---|---|---|---|---|---|
| tt | 2.324 | 0 | 2.16 | 45.5 | 19.6 | 6.453 |
| ss | 2.08 | 0 | 1.942 | 37.91 | 18.2 | 7.212 |
| ff | 2.466 | 0 | 2.286 | 54.87 | 22.3 | 6.083 |
<!-- end noise -->

## Verilog-A model

The model in `model/pocwake.va` is continuous and event-free, and its parameters are fitted from block benches at the same corner. The model bench compares it with the transistors on the detector's pseudo-differential 700 kHz amplitude at 403 MHz from -50 to -30 dBm (model_agreement), and the model_law bench gives the square-law range (square_law_range). `make model-sweep` records the conversion curve from -60 to -20 dBm on the model in `doc/model_sweep.md` and `doc/model_sweep.png`. Figures marked (row) are held to a row of the characteristics table. The others are the fitted parameters and the tones that the comparison used.

<!-- begin model, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the clean-clone CI run of commit 12a5dfc. Rerun it rather than edit between the markers.

| Bench | Netlists |
|---|---|
| model | Verilog-A model against lna, detector, bias extracted; gain1, gain2, slicer schematic, from which it is fitted |
| model_law | Verilog-A model, fitted from lna, detector, bias extracted; gain1, gain2, slicer schematic |

| Figure | Value at tt |
|---|---|
| model.tone_50_dbm_mv | 3.561 |
| model.model_tone_50_dbm_mv | 3.417 |
| model.tone_45_dbm_mv | 10.72 |
| model.model_tone_45_dbm_mv | 9.654 |
| model.tone_40_dbm_mv | 26.76 |
| model.model_tone_40_dbm_mv | 23.31 |
| model.tone_35_dbm_mv | 54.37 |
| model.model_tone_35_dbm_mv | 46.43 |
| model.tone_30_dbm_mv | 88.41 |
| model.model_tone_30_dbm_mv | 80.6 |
| model.lna_gain_db | 33.2 |
| model.lna_pole_mhz | 993.7 |
| model.lna_vsat_mv | 2567 |
| model.lna_rin_ohm | 42.79 |
| model.detector_slope | 1.416 |
| model.detector_bias_ua | 3.024 |
| model.detector_k_per_v | 6.827 |
| model.coupling_ratio | 0.8882 |
| model.gain1_db | 16.46 |
| model.gain1_high_pass_khz | 149.1 |
| model.gain1_low_pass_mhz | 2.007 |
| model.gain2_db | 21 |
| model.gain2_high_pass_khz | 149.8 |
| model.gain2_low_pass_mhz | 1.979 |
| model.slicer_rise_mv | 74.24 |
| model.slicer_fall_mv | 28.74 |
| model.detector_error_db (row) | 1.372 |
| model_law.lna_gain_db | 33.2 |
| model_law.lna_pole_mhz | 993.7 |
| model_law.lna_vsat_mv | 2567 |
| model_law.lna_rin_ohm | 42.79 |
| model_law.detector_slope | 1.416 |
| model_law.detector_bias_ua | 3.024 |
| model_law.detector_k_per_v | 6.827 |
| model_law.coupling_ratio | 0.8882 |
| model_law.gain1_db (row) | 16.46 |
| model_law.gain1_high_pass_khz | 149.1 |
| model_law.gain1_low_pass_mhz | 2.007 |
| model_law.gain2_db | 21 |
| model_law.gain2_high_pass_khz | 149.8 |
| model_law.gain2_low_pass_mhz | 1.979 |
| model_law.slicer_rise_mv | 74.24 |
| model_law.slicer_fall_mv | 28.74 |
| model_law.pair_noise_uv | 37.36 |
| model_law.square_law_range_db (row) | 24 |
<!-- end model -->

## Drawn core

The lna, the detector pair and the bias block are drawn by gdstk scripts in `layout/`. Each has its own configuration (`signoff/lna.toml`, `signoff/detector.toml`, `signoff/bias.toml`) with DRC, LVS and its own rows on the block alone, and the table gives those runs beside the chain's. The LNA's configuration also runs its bias loop bench at the crossings of the ranges.

<!-- begin drawn, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the clean-clone CI run of commit 12a5dfc. Rerun it rather than edit between the markers.

| Block | Area (um2) | Wiring (fF) | DRC | LVS | Own row, worst corner | Verdict |
|---|---|---|---|---|---|---|
| lna | 83988 | 4289 | pass | pass | lna_block_gain_950: 23.69246 dB (at least 16) at ff_passives_high; lna_loop_start: 0.008806637 V (at most 0.1) at ff_passives_high; lna_loop_ring: 6.325496e-09 mV (at most 1) at ff_cold_low; lna_loop_live: 1.339467 mA (at least 1) at ff_passives_high | PASS |
| detector | 22720 | 493.8 | pass | pass | detector_block_tone: 2.04508 mV (at least 1.2) at ff | PASS |
| bias | 39399 | 1165 | pass | pass | bias_block_line_min: 3.526888 uA (at least 3.3) at ss | PASS |
<!-- end drawn -->

## Plots

<!-- begin plots, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the PNGs in doc/. Rerun it rather than edit between the markers.

![S11 over the band](s11.png)

S11 at rf_in through the DC block and the 300 fF pad at tt, ss and ff, with the band shaded and the -10 dB limit dotted. s11 bench (lna, detector, bias extracted), clean-clone CI run of commit 12a5dfc.

![Wake waveform](wake_403.png)

out2 about vcm_q and the flag at tt with -40 dBm at 403 MHz. cc_short falls at 2 us and flag_en rises at 3 us (dotted). wake_403 bench (lna, detector, bias extracted; gain1, gain2, slicer schematic), clean-clone CI run of commit 12a5dfc.

![Drawn core](layout_core.png)

The drawn lna, detector and bias at one scale, from the GDS files that the clean-clone CI run of commit 12a5dfc simulated.

![Conversion against trim code](conversion.png)

Conversion against trim code at tt, ss and ff, from the trim bench (`make conversion`, commit 611c24b). The table is `doc/conversion.md`.

![Model sweep](model_sweep.png)

Conversion from -60 to -20 dBm on the Verilog-A model at tt, ss and ff (`make model-sweep`). `doc/model_sweep.md` names the commit it ran on.
<!-- end plots -->

## Open and unmet rows

This table lists every entry of `signoff/pending`, read from the tree when the datasheet was generated, and every row that the run did not meet, with the figures that the run gave.

<!-- begin open, generated by make datasheet -->
Generated by `make datasheet` (`python3 -m pocwake.datasheet /work/ci-clean/build/signoff/pocwake --label 'clean-clone CI run of commit 12a5dfc'`) from the clean-clone CI run of commit 12a5dfc. Rerun it rather than edit between the markers.

| Item | Kind | Status in this run | Figures | Pending reason |
|---|---|---|---|---|
| square_law_range | stretch row | missed (stretch) | tt 24 dB | stretch row, printed and gating nothing: 24 dB at tt on the model (clean-clone CI runs of commits 6f9227f and 0ece9fb) against 35, and 22 dB at ss and ff (make model-sweep's model_law fits); the pair's noise sets the low end near -64 dBm and the compression of the diode and LNA the high end near -40 dBm |
| crossings_lna_gm_rs | pending part | no row | none | listed from make crossings, outside CI, not a row of the configuration: gm1 Rs 1.406 at ss_hot and 1.325 at ff_passives_high against at least 1.5 (doc/crossings.md, commit cdc6c66), with S11 -13.29 and -11.30 dB there; the headers' reference follows res_high_po, whose corners move the current by about 16 percent each way, so 1.5 at the hot crossing with res high would need about 2.18 mA at ff with res low, against 2 mA (doc/design_notes.rst, LNA bias at the hot crossings with res high) |
<!-- end open -->

## Regenerating

The tables and plots between the markers are generated from one whole `signoff run signoff/pocwake.toml`. Run `make datasheet` after that run, or name another results folder and its label:

```
make datasheet DATASHEET_RUN=/path/to/build/signoff/pocwake DATASHEET_LABEL="clean-clone CI run of commit abc1234"
```

Without a label, the run is named after the commit whose files match the inputs that signoff recorded, or as an uncommitted tree. The drawn core's picture is refused unless the GDS files beside the run are those that it simulated.
