# Pocwake

Pocwake is an always-listening wake-up receiver hard macro on SKY130 for a medical wearable chip. It detects a -40 dBm carrier between 400 and 950 MHz, amplitude-modulated at 50% by a 700 kHz tone, and reproduces the tone on its wake flag. It runs from 1.62 to 1.98 V between -20 and 85 C, draws about 1.8 mA while listening and powers down to nanoamperes with the flag held low. Every analog block is hand-written SPICE on the kit's transistors, resistors and capacitors. A SystemVerilog sequencer clocked at 1 MHz brings the chain up and blanks the flag until it has settled.

```
 rf_in ─┤pad├─[LNA stage 1]─C─[LNA stage 2]── lna_out ── Cc ── det ─RC─┬─ det_out ─┐
 (off-chip DC block)          [stage 2 replica]── lna_ref ── Cc ── rep ─RC─┼─ rep_out ─┤ gain1 ─C─ gain2 ── slicer ── flag
                                                                                    (pseudo-differential)  (hysteresis, armed)
 bias ── ibias lines, vcm_q                        trim[2:0] sets the detector pair's current
 sequencer (1 MHz) ── bias_en, rf_en, cc_short, flag_en
```

The LNA is two current-reuse inverter stages with resistive shunt feedback, matched to 50 ohm without coils. Each stage takes its current from a PMOS header mirrored from the bias block. The detector is a diode-connected nfet_01v8_lvt in weak inversion, AC-coupled from the LNA and held by a current that the 3-bit trim code sets (1.875 to 6.25 uA a side). Its matched replica is fed from lna_ref, a quarter-scale copy of the LNA's second stage that carries no carrier, so supply and bias disturbances reach both detectors alike. gain1 amplifies the difference of the two detector outputs by 15.7 dB, gain2 inverts with another 20 dB, and the slicer compares out2 with a reference lifted above vcm_q. The slicer falls at vcm_q + 31 mV and rises 33 to 49 mV higher, so the whole window lies above vcm_q and the undershoot at the end of a message leaves the flag low. The flag is the slicer's output gated by an armed latch, which sets on the first falling slicer edge after flag_en rises, so unblanking never makes a runt.

The LNA, the detector pair and the bias block are drawn (`layout/`), checked and extracted, and every chain bench simulates their extraction. gain1, gain2 and the slicer are still schematics with estimated wire loads.

| Drawn block | Area (um2) | Wiring (fF) | Own row, worst corner | Planted layout fault | Picture |
|---|---|---|---|---|---|
| lna | 47,947 | 2,875 | gain at 950 MHz alone, 19.2 dB (ff) against 16 | stage-1 PMOS gate left open, caught by LVS | `doc/layout_lna.png` |
| detector | 22,720 | 494 | least tone over the codes, 2.05 mV (ff) against 1.2 | replica diode's gate contact left out, caught by LVS | `doc/layout_detector.png` |
| bias | 39,399 | 1,165 | least line current, 3.53 uA (ss) against 3.3 | none of its own; `bias_startup_polarity` patches schematic and layout | `doc/layout_bias.png` |

Each drawn block has its own configuration (`signoff/lna.toml`, `signoff/detector.toml`, `signoff/bias.toml`) with KLayout and Magic DRC, LVS by Magic and netgen, and the extracted netlist. The chain simulates the extraction with parallel fingers merged (`layout/merge.py`), which holds every wiring capacitance.

## Results

The figures below come from the whole `signoff run signoff/pocwake.toml` that `.ci/run` made on a clean clone of commit 8090b0f, at tt (1.8 V, 27 C), ss (1.62 V, -20 C, res and cap high) and ff (1.98 V, 85 C, res and cap low). The netlist column says where each figure came from. "Extracted core" means the extracted LNA, detector and bias with the schematic gain stages and slicer. The full table, row by row, is `doc/results.md`, where signoff labels every analog row "on the schematic" because some blocks in each bench are still schematics.

| Row | Limit | Result, worst corner | Netlist |
|---|---|---|---|
| Flag edge errors, 8 cycles at -40 dBm, 403 and 915 MHz | 0 at every corner | 0 at tt, ss and ff | extracted core |
| Flag edge errors, 8 cycles at -40 dBm, 950 MHz | 0 at every corner (own row beside the locked tt row) | 0 at tt, ss and ff | extracted core |
| Enable to first correct flag edge, sequencer acting | at most 25 us | 15.6 us (ff) | extracted core |
| S11, 400 to 950 MHz, through DC block and 300 fF pad | at most -10 dB | -13.8 dB (ss) | extracted LNA |
| False flag edges, 30 mVpp 700 kHz supply square wave after a message | 0, every corner and 30 mismatch samples | 0 | extracted core |
| Active supply current | at most 4 mA at tt, and at every corner (own row) | 1.51 mA at tt, 2.14 mA (ff) | extracted core |
| Power-down current, ff, 1.98 V, 85 C | at most 1 uA | 0.048 uA | extracted core |
| LNA stability, least mu from 1 MHz to 20 GHz | at least 1 | 1.017 (ff) | extracted LNA |
| Phase margin of gain1 and gain2 | at least 60 deg | 107.2 (ff) and 108.5 deg (tt) | schematic gain stages, extracted bias |
| Bias and LNA start-up | at most 3 and 2 us | 2.42 and 1.26 us (ss) | extracted core |
| LNA gain at 403 and 950 MHz (own rows) | at least 16 dB | 28.4 dB (ff) and 21.4 dB (ss) | extracted LNA and detector |
| gm1 Rs of the LNA's first stage (own row) | at least 1.5 | 1.568 (ss) | extracted LNA |
| LNA current (own row) | at most 2 mA | 1.956 mA (ff) | extracted LNA and bias |
| Carrier onset to first correct flag edge (own row) | at most 20 us | 2.43 us (ss) | extracted core |
| out2 excursion under supply ripple, armed and low (own row) | at most 8 mV | 4.97 mV (ss) | extracted core |
| Flag low after a -40 dBm message, three envelope phases (own rows) | within 5 us, then no edge for 20 us | 2.07 us (ss), 0 edges | extracted core |
| Flag low after a -46 dBm message, three envelope phases (own rows) | within 5 us, then no edge for 20 us | 1.80 us (ss), 0 edges | extracted core |
| Slicer noise, estimate from .noise, worst trim code (own row) | at most 3 mV rms | 2.47 mV (ff, code 0) | extracted core |
| Detector tone at -40 dBm, 403 MHz, committed code (own row) | at least 1.2 mV | 12.4 mV (ff) | extracted core |
| Committed trim code against the trim bench's choice at tt (own row) | 0 codes | 0 | extracted core |
| Detector model against transistors | at most 1.5 dB | no model yet | |
| Sequencer bench, reset test | 0 failures, 0 unknown outputs | 0 of 7744 checks, 0 of 56 outputs | RTL |
| Sequencer slack at slow and fast corners, 5% derate | at least 0 | 19.0 ns setup, 0.10 ns hold, 0 route violations | routed sequencer |
| Sensitivity at -46 dBm, 915 MHz (stretch) | 0 edge errors | 4 at ss, 16 at ff, 0 at tt, missed (10 at ss in the run of 2454677) | extracted core |

The committed detector trim code is 2 (3.125 uA a side), the code of largest conversion at the weaker carrier that the trim bench found at tt. Conversion against code at tt, ss and ff is in `doc/conversion.md`. In the same run lna_out carried 91.7 mV of carrier at 403 MHz and 43.9 mV at 950 MHz at tt, and the smaller lobe at out2 was 502 and 293 mV (wake benches). The least lobe at any corner was 237 mV (950 MHz, ff), against a rising threshold of at most 81 mV above vcm_q. The extracted LNA gives about 3 dB less gain at 950 MHz than its schematic, which is why sensitivity_46 misses at ss and ff. In that run a 950 MHz chain run took 704 s of CPU at 1.38 ms a step, and the whole `.ci/run` took 39 minutes on 8 cores. The chain transients now run at 20 steps a carrier cycle, which moved single figures by at most 3 percent (`doc/design_notes.rst`). The clean-clone `.ci/run` of commit 2454677 then took 29 minutes on 8 cores and ended SIGNOFF OPEN, with model_agreement as its only open row. In that run sensitivity_46 gave 0, 10 and 16 edge errors at tt, ss and ff.

Each block's shortest bench and one chain run at the crossings of the ranges (ss at 85 C, ff at 1.62 V, and the passives against the transistors) are recorded, failures included, in `doc/crossings.md` (`make crossings`, outside CI). Every row met there.

Rows still open, with their figures, are listed in `signoff/pending`, which CI prints.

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

Other targets are `make tables` (the gm/ID and inverter delay tables in `doc/tables.md`), `make trim` (the trim bench at tt, which writes the committed code to `bench/trim_code.inc`), `make conversion` (`doc/conversion.md`), `make layout` (the GDS of the drawn blocks in `build/layout/` and their merged extraction), `make layout-png` (the pictures in `doc/`), `make crossings` (`doc/crossings.md`), `make seq-bench`, `make seq-reset` and `make seq-flow`. Each takes its tools from the machine: ngspice 45, Icarus Verilog 13, OpenROAD-flow-scripts with sky130hd, Magic, and the sky130A kit under `$PDK_ROOT`. `make layout-png` needs KLayout's Python module (`$PYTHON_EXE`). Python packages are listed in `requirements.txt`.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | One SPICE subcircuit a block (lna, detector, gain1, gain2, slicer, bias) and the top, `pocwake.spice` |
| `layout/` | One gdstk script a drawn block (lna, detector, bias), the shared helpers and the finger merge |
| `rtl/` | The sequencer |
| `bench/` | ngspice decks, one a bench, and the harness they share |
| `pocwake/` | Python: device tables, measurements, trim search, conversion table, crossing runs |
| `flow/` | The OpenROAD flow of the sequencer and its report reader |
| `tests/` | pytest cases, the cocotb bench, the Icarus reset test, planted faults and typed-in cases |
| `signoff/` | The chain's configuration, the drawn blocks' configurations, the copied limits, the crossings and the pending list |
| `doc/` | Device tables, design review, design notes, results, conversion, crossings and layout pictures |
