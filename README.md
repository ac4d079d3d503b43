# Pocwake

Pocwake is an always-listening wake-up receiver hard macro on SKY130 for a medical wearable chip. It detects a -40 dBm carrier between 400 and 950 MHz, amplitude-modulated at 50% by a 700 kHz tone, and reproduces the tone on its wake flag. It runs from 1.62 to 1.98 V between -20 and 85 C, draws about 1.8 mA while listening and powers down to nanoamperes with the flag held low. Every analog block is hand-written SPICE on the kit's transistors, resistors and capacitors. A SystemVerilog sequencer clocked at 1 MHz brings the chain up and blanks the flag until it has settled.

```
 rf_in ─┤pad├─[LNA stage 1]─C─[LNA stage 2]── lna_out ── Cc ── det ─RC─┬─ det_out ─┐
 (off-chip DC block)          [stage 2 replica]── lna_ref ── Cc ── rep ─RC─┼─ rep_out ─┤ gain1 ─C─ gain2 ── slicer ── flag
                                                                                    (pseudo-differential)  (hysteresis, armed)
 bias ── ibias lines, vcm_q                        trim[2:0] sets the detector pair's current
 sequencer (1 MHz) ── bias_en, rf_en, cc_short, flag_en
```

The LNA is two current-reuse inverter stages with resistive shunt feedback, matched to 50 ohm without coils. Each stage takes its current from a PMOS header, biased by a loop inside the LNA that sets the threshold voltage of an lvt NMOS across a poly resistor, so the current stays near flat over the corners. A start-up branch pulls the loop out of its zero-current state and turns off once the loop runs. Two kit diodes on rf_in are the secondary input protection, behind the chip pad's primary clamp. The detector is a diode-connected nfet_01v8_lvt in weak inversion, AC-coupled from the LNA and held by a current that the 3-bit trim code sets (1.875 to 6.25 uA a side). Its matched replica is fed from lna_ref, a quarter-scale copy of the LNA's second stage that carries no carrier, so supply and bias disturbances reach both detectors alike. gain1 amplifies the difference of the two detector outputs by 15.7 dB, gain2 inverts with another 20 dB, and the slicer compares out2 with a reference lifted above vcm_q. The slicer falls at vcm_q + 31 mV and rises 33 to 49 mV higher, so the whole window lies above vcm_q and the undershoot at the end of a message leaves the flag low. The flag is the slicer's output gated by an armed latch, which sets on the first falling slicer edge after flag_en rises, so unblanking never makes a runt.

## Pins

The analog core is the subcircuit `pocwake` in `ip/pocwake.spice`. The sequencer, `pocwake_seq` in `rtl/pocwake_seq.sv`, drives its four control pins through sky130_fd_sc_hd__buf_2 cells.

| Signal | Direction | Domain | Description |
|---|---|---|---|
| rf_in | input | vdda | RF input, 50 ohm, through an off-chip DC block. The pad adds 300 fF. |
| flag | output | vdda | Wake flag, one rise and one fall a modulation period. Held low while flag_en is low. |
| bias_en | input | vdda | High turns the bias reference on. Low turns every branch off. |
| rf_en | input | vdda | High enables the LNA headers and the detector currents. |
| cc_short | input | vdda | High shorts the gain stages' feedback capacitors and holds their inputs at vcm_q. |
| flag_en | input | vdda | High unblanks the flag. |
| trim2, trim1, trim0 | input, static | vdda | Detector code k = 4 trim2 + 2 trim1 + trim0, 1.875 + 0.625 k uA a side. |
| vdda, vssa | supply | | 1.62 to 1.98 V, analog ground. |
| clk | input | vccd | Sequencer clock, 1 MHz. |
| rst_b | input | vccd | Sequencer reset, asynchronous, active low. |
| en | input | vccd | Enable request. Low clears the sequencer asynchronously, and the rising edge is synchronised by two flip-flops. |
| bias_en, rf_en, cc_short, flag_en | output | vccd | Sequencer outputs, registered together with the state. |
| vccd, vssd | supply | | Sequencer supply at the level of vdda, digital ground. |

## Power-up sequence

The sequencer steps on the rising edges of clk. Durations are the RTL parameters BIAS_CYCLES, RF_CYCLES and SETTLE_CYCLES.

| State | bias_en | rf_en | cc_short | flag_en | Held for (1 MHz clock cycles) |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 1 | 0 | while rst_b or en is low, then 2 to 3 cycles after en rises |
| BIAS | 1 | 0 | 1 | 0 | 4 |
| RF | 1 | 1 | 1 | 0 | 4 |
| SETTLE | 1 | 1 | 0 | 0 | 3 |
| RUN | 1 | 1 | 0 | 1 | until en falls or rst_b is asserted |

flag_en therefore rises 13 to 14 us after en. Pulling en or rst_b low returns every output to OFF at once, without a clock.

## Drawn core

The LNA, the detector pair and the bias block are drawn (`layout/`), checked and extracted, and every chain bench simulates their extraction. gain1, gain2 and the slicer are still schematics with estimated wire loads.

| Drawn block | Area (um2) | Wiring (fF) | Own row, worst corner | Planted layout fault | Picture |
|---|---|---|---|---|---|
| lna | 83,988 | 4,289 | gain at 950 MHz alone, 23.69 dB (ff_passives_high) against 16; bias loop start node 8.8 mV (ff_passives_high) against 0.1 V | stage-1 PMOS gate left open, caught by LVS | `doc/layout_lna.png` |
| detector | 22,720 | 494 | least tone over the codes, 2.05 mV (ff) against 1.2 | replica diode's gate contact left out, caught by LVS | `doc/layout_detector.png` |
| bias | 39,399 | 1,165 | least line current, 3.53 uA (ss) against 3.3 | none of its own; `bias_startup_polarity` patches schematic and layout | `doc/layout_bias.png` |

Each drawn block has its own configuration (`signoff/lna.toml`, `signoff/detector.toml`, `signoff/bias.toml`) with KLayout and Magic DRC, LVS by Magic and netgen, and the extracted netlist. The chain simulates the extraction with parallel fingers merged (`layout/merge.py`), which holds every wiring capacitance.

## Model

`model/pocwake.va` is a continuous Verilog-A model of the chain with one module a block, which OpenVAF compiles into `build/model/pocwake.osdi` for ngspice. The LNA is its input admittance, a gain with tanh compression and a pole for each stage. The detector pair is two diodes on the EKV law, each held by its bias current and coupled through Cc, followed by the two-section carrier filter, so the square law and its compression come from the diode equation. Each gain stage is a first-order band-pass with soft clipping to its own swing either side of vcm_q, and the slicer is a Schmitt trigger held by positive feedback through a continuous state. The model uses no event, timer or delay operator.

The model and model_law command benches fit every parameter from block decks at the corner they run at: the detector's kit passives and diode device, the chain's small-signal LNA gain, input admittance and carrier coupling, a CW run for the LNA's compression, the gain stages' response, input admittance and clipping, and the slicer on a slow ramp. The model bench then runs the transistor chain and the model at -50 to -30 dBm at 403 MHz and prints the worst error of the 700 kHz tone at rep_out - det_out (model_agreement) beside the fitted parameters. The model_law bench sweeps the model alone for the square-law range. The planted fault `gain1_feedback_doubled` draws gain1's feedback capacitors at twice their area, and the row gain1_fit on the fitted gain catches it at every corner. `make model-sweep` records the conversion and the sensitivity on the model at tt, ss and ff in `doc/model_sweep.md`, and `make sensitivity` checks the sensitivity on the transistors in `doc/sensitivity.md`.

## Results

The figures below come from the whole `signoff run signoff/pocwake.toml` that `.ci/run` made on a clean clone of commit 12a5dfc, at tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and cap low). The netlist column says where each figure came from. "Extracted core" means the extracted LNA, detector and bias with the schematic gain stages and slicer. The full table, row by row, is `doc/results.md`, where signoff labels every analog row "on the schematic" because some blocks in each bench are still schematics.

| Row | Limit | Result, worst corner | Netlist |
|---|---|---|---|
| Flag edge errors, 8 cycles at -40 dBm, 403 and 915 MHz | 0 at every corner | 0 at tt, ss and ff | extracted core |
| Flag edge errors, 8 cycles at -40 dBm, 950 MHz | 0 at every corner (own row beside the locked tt row) | 0 at tt, ss and ff | extracted core |
| Enable to first correct flag edge, sequencer acting | at most 25 us | 15.6 us (ff) | extracted core |
| S11, 400 to 950 MHz, through DC block and 300 fF pad | at most -10 dB | -14.99 dB (ff) | extracted LNA |
| False flag edges, 30 mVpp 700 kHz supply square wave after a message | 0, every corner and 30 mismatch samples | 0 | extracted core |
| Active supply current | at most 4 mA at tt, and at every corner (own row) | 1.76 mA at tt, 2.02 mA (ff) | extracted core |
| Power-down current, ff, 1.98 V, 85 C | at most 1 uA | 0.051 uA | extracted core |
| LNA stability, least mu from 1 MHz to 20 GHz, bond wires, port 2 through 1 uF | at least 1 | 1.0245 (ss) | extracted LNA |
| Phase margin of gain1 and gain2 | at least 60 deg | 107.2 (ff) and 108.5 deg (tt) | schematic gain stages, extracted bias |
| Bias and LNA start-up | at most 3 and 2 us | 2.44 and 0.81 us (ss) | extracted core |
| LNA gain from the rf_in pin at 403 and 950 MHz (own rows) | at least 16 dB | 28.6 dB and 25.7 dB (ff) | extracted LNA and detector |
| gm1 Rs of the LNA's first stage (own row), and in 30 mismatch samples at ss and ff | at least 1.5 | 1.728 (ff), samples 1.674 (ff) | extracted LNA |
| LNA current (own row), and in 30 mismatch samples at ff | at most 2 mA | 1.840 mA (ff), samples 1.914 mA | extracted LNA and bias |
| Carrier onset to first correct flag edge (own row) | at most 20 us | 2.45 us (ss) | extracted core |
| out2 excursion under supply ripple, armed and low (own row) | at most 8 mV | 4.98 mV (ss) | extracted core |
| Flag low after a -40 dBm message, three envelope phases (own rows) | within 5 us, then no edge for 20 us | 2.74 us (ss), 0 edges | extracted core |
| Flag low after a -46 dBm message, three envelope phases (own rows) | within 5 us, then no edge for 20 us | 1.91 us (ss), 0 edges | extracted core |
| Slicer noise, estimate from .noise, worst trim code (own row) | at most 3 mV rms | 2.47 mV (ff, code 0) | extracted core |
| Detector tone at -40 dBm, 403 MHz, committed code (own row) | at least 6.5 mV | 13.8 mV (ff) | extracted core |
| Committed trim code against the trim bench's choice at tt (own row) | 0 codes | 0 | extracted core |
| Detector model against transistors, 700 kHz tone, -50 to -30 dBm at 403 MHz | at most 1.5 dB at tt | 1.37 dB | Verilog-A model against the extracted core |
| gain1's fitted mid-band gain (own row, guards the planted fault) | 14.5 to 18.5 dB | 16.30 to 16.51 dB | fitted from the schematic gain stages |
| Square-law range on the model (stretch) | at least 35 dB | 24 dB at tt, missed | Verilog-A model |
| Sequencer leakage at fast_hot, ff 1.95 V 100 C (stretch, no limit) | none | 871 nW | routed sequencer |
| Sequencer bench, reset test | 0 failures, 0 unknown outputs | 0 of 7744 checks, 0 of 56 outputs | RTL |
| Sequencer slack at slow and fast corners, 5% derate | at least 0 | 19.0 ns setup, 0.10 ns hold, 0 route violations | routed sequencer |
| Sensitivity at -46 dBm, 915 MHz (stretch) | 0 edge errors | 0 at tt, ss and ff (smaller lobe of out2 110.2 mV at ff) | extracted core |

The committed detector trim code is 2 (3.125 uA a side), the code of largest conversion at the weaker carrier that the trim bench found at tt, and the trim bench of 12a5dfc still picks it. Conversion against code at tt, ss and ff, from an earlier harness, is in `doc/conversion.md`. In the run of 12a5dfc lna_out carried 117.3 mV of carrier at 403 MHz and 73.2 mV at 950 MHz at tt, and the smaller lobe at out2 was 531 and 474 mV (wake benches). At -46 dBm and 915 MHz lna_out carried 27.6, 43.7 and 37.5 mV at ff, ss and tt, and the smaller lobe at out2 was 110.2, 297.0 and 221.8 mV, against a rising threshold near 83 mV above vcm_q at ff (slicer_rise_mv 83.26, model fit from the schematic slicer, a model_law run at ff with signoff sim on the tree that became 0ece9fb), so sensitivity_46 is met at every corner. `make sensitivity` (`doc/sensitivity.md`) last ran on commit 6f9227f, before the LNA's stage 2 changed, and was not rerun. A 950 MHz chain run took 517 s of CPU at tt, 1.54 ms a step. The clean-clone `.ci/run` of 12a5dfc took 41.0 minutes (2460 s) on 8 cores and ended with SIGNOFF PASS on every configuration. The datasheet (`doc/datasheet.md`) gives every figure of that run at tt, ss and ff.

Each block's shortest bench and one chain run at the crossings of the ranges (ss at 85 C, ff at 1.62 V, and the passives against the transistors) are recorded, failures included, in `doc/crossings.md` (`make crossings`, outside CI). On commit cdc6c66 every row met there except lna_gm_rs at the two hot crossings with res high (1.406 at ss_hot, 1.325 at ff_passives_high, against 1.5), where S11 still meets with 3.3 and 1.3 dB to spare. `signoff/pending` lists the case and `doc/design_notes.rst` gives its cause. The LNA's own configuration runs its bias loop bench at those crossings too, in CI.

Rows still open, with their figures, are listed in `signoff/pending`, which CI prints, and in the datasheet.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches of `signoff/pocwake.toml` at the corners of `signoff/pocwake.limits.toml` and holds every figure to its row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Getting started

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole chain at tt with a 950 MHz carrier at -40 dBm, and prints the flag's edges:

```
make chain
```

The second builds everything from source and passes the tests: the pytest cases of the measurement code and `signoff run` on every configuration in `signoff/`. It is the command that `.ci/run` calls:

```
make check
```

Other targets are `make tables` (the gm/ID and inverter delay tables in `doc/tables.md`), `make trim` (the trim bench at tt, which writes the committed code to `bench/trim_code.inc`), `make conversion` (`doc/conversion.md`), `make layout` (the GDS of the drawn blocks in `build/layout/` and their merged extraction), `make layout-png` (the pictures in `doc/`), `make crossings` (`doc/crossings.md`), `make datasheet` (the generated tables and plots of `doc/datasheet.md`, from the last whole signoff run or `DATASHEET_RUN` and `DATASHEET_LABEL`), `make model` (the model's OSDI library, which `make build` includes), `make model-sweep` (`doc/model_sweep.md`), `make sensitivity` (`doc/sensitivity.md`, on the transistors, outside CI), `make seq-bench`, `make seq-reset` and `make seq-flow`. Each takes its tools from the machine: ngspice 45, OpenVAF, Icarus Verilog 13, OpenROAD-flow-scripts with sky130hd, Magic, and the sky130A kit under `$PDK_ROOT`. `make layout-png` needs KLayout's Python module (`$PYTHON_EXE`). Python packages are listed in `requirements.txt`.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block (lna, detector, gain1, gain2, slicer, bias) and the top, `pocwake.spice` |
| `layout/` | One gdstk script a drawn block (lna, detector, bias), the shared helpers and the finger merge |
| `rtl/` | The sequencer |
| `bench/` | ngspice decks, one a bench, and the harness they share |
| `model/` | The Verilog-A model of the chain, one module a block, and the subcircuit that wires it |
| `pocwake/` | Python: device tables, measurements, trim search, model fit and sweep, conversion table, crossing runs, sensitivity search, datasheet |
| `flow/` | The OpenROAD flow of the sequencer and its report reader |
| `tests/` | pytest cases, the cocotb bench, the Icarus reset test, planted faults and typed-in cases |
| `signoff/` | The chain's configuration, the drawn blocks' configurations, the copied limits, the crossings and the pending list |
| `doc/` | Datasheet, device tables, design review, design notes, results, conversion, crossings and plots |

## What and where

Benches are `bench/NAME.sp`, except the command benches (trim, model, model_law and the sequencer's), and rows are those of `signoff/pocwake.toml` and its limits unless a block's own configuration is named.

| Block | Files | Benches | Rows |
|---|---|---|---|
| lna | `ip/lna.spice`, `layout/lna.py` | lna_ac, s11, lna_stability, startup, lna_block and lna_loop (`signoff/lna.toml`) | lna_gain_403, lna_gain_950, lna_gm_rs, lna_current, s11, lna_stability, lna_startup, lna_block_gain_950, lna_loop_start, lna_loop_ring, lna_loop_live |
| detector | `ip/detector.spice`, `layout/detector.py`, `pocwake/trim.py`, `bench/trim_code.inc` | trim, detector_tone, detector_block (`signoff/detector.toml`) | trim_code_committed, detector_tone, detector_block_tone |
| gain1, gain2 | `ip/gain1.spice`, `ip/gain2.spice` | gain_stability | gain1_stability, gain2_stability |
| slicer | `ip/slicer.spice` | noise, supply, message_end, message_end_46 | slicer_noise, supply_ripple_out2, message_end_low, message_end_edges, message_end_46_low, message_end_46_edges |
| bias | `ip/bias.spice`, `layout/bias.py` | startup, bias_block (`signoff/bias.toml`) | bias_startup, bias_block_line_min |
| chain | `ip/pocwake.spice`, `bench/chain.inc`, `bench/wake.inc`, `pocwake/measure.py` | wake_403, wake_915, wake_950, sens_46, wakeup, onset, supply, current | wake_403, wake_915, wake_950_typical, wake_950_corners, sensitivity_46, enable_to_flag, onset_to_flag, supply_noise, supply_noise_mismatch, active_current, active_current_corners, powerdown_current |
| sequencer | `rtl/pocwake_seq.sv`, `bench/seq_cosim.inc`, `tests/seq/`, `tests/seq_reset/`, `flow/` | seq_bench, seq_reset, seq_flow, wakeup | sequencer_bench, sequencer_bench_checks, sequencer_reset, sequencer_reset_checks, sequencer_setup_slack, sequencer_hold_slack, sequencer_route, sequencer_leakage, sequencer_leakage_fast_hot |
| model | `model/pocwake.va`, `model/chain.spice`, `pocwake/model.py` | model, model_law | model_agreement, square_law_range, gain1_fit |
| datasheet | `doc/datasheet.md`, `pocwake/datasheet.py`, `pocwake/plots.py` | none, it reads a whole signoff run | none |
