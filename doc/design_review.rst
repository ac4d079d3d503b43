Design review
=============

The plan was read against the requirements by reviewers who had no part in it. They worked concrete cases at the worst corner and kept only faults that they could show. Each finding below names its failing case, the fix taken into the design, and the row, bench or test that covers it. Rows are those of ``signoff/pocwake.toml`` and its limits file.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A self-biased inverter LNA keeps about 0.06 V of overdrive at ss, 1.62 V, -20 C. gm1 falls to about 7 mS, Rin rises to 140 to 200 ohm and S11 to -4 to -7 dB. At ff, 1.98 V, 85 C stage 1 draws about 3 mA.
     - Each LNA stage keeps its resistive self-bias but takes its current from a PMOS header mirrored from the bias block. The header is also the power-down switch.
     - Rows ``s11``, ``lna_gm_rs`` and ``lna_gain_950`` at every corner (benches ``s11``, ``lna_ac``). Row ``lna_startup``.
   * - R2
     - serious
     - With an output impedance bound of 300 ohm the two stages give 12 to 14 dB, so out2's smaller lobe falls to 44 to 46 mV against a 48 mV threshold and offset.
     - The bound is dropped and both stages are sized against the real 0.3 pF load. The signal budget carries the 0.875 lobe factor.
     - Bench ``lna_ac`` at every corner. The wake benches print ``lna_out_mv`` and ``out2_mv``.
   * - R3
     - serious
     - A 1 ns supply edge moves an inverter LNA's output by 1 to 12 times the step, and an RF-blocked replica rectifies only part of that charge, which leaves 3 to 27 mV at the slicer.
     - Current-source headers with decoupled virtual rails. The replica is fed from ``lna_ref``, a scaled copy of stage 2 on the same supply and bias lines.
     - Rows ``supply_noise``, ``supply_noise_mismatch`` and ``supply_ripple_out2`` (bench ``supply``).
   * - R4
     - serious
     - A carrier onset while listening steps the detector's mean by about 1.1 times the modulation. With MOS pseudo-resistors in the high-pass path gain2 stays saturated long after the burst.
     - High-pass corners of 50 to 150 kHz set by kit poly resistors.
     - Row ``onset_to_flag`` (bench ``onset``), at most 20 us.
   * - R5
     - moderate
     - At 1 uA a side the detector pair's shot noise alone is 43 uV rms, and the slicer sees 3.3 to 5 mV rms, which overruns the 40 mV half-window at five sigma.
     - The trim range starts at 4 uA a side and the carrier filter's resistor stays well below 1/gm. The noise budget is 3 mV rms at the slicer.
     - Row ``slicer_noise`` (bench ``noise``, every code, an estimate from .noise). The trim bench prints the pair's noise for each code.
   * - R6
     - moderate
     - With the clock stopped, en falling never reaches the state machine through its synchroniser, so the chain stays on and the flag follows the carrier.
     - en low clears the state machine and its outputs asynchronously, like rst_b. Only the rising edge of en is synchronised.
     - Rows ``sequencer_bench`` (cases that stop the clock in each state) and ``sequencer_reset``.
   * - R7
     - moderate
     - A series resistor in the detector path divides the carrier before the coupling capacitor and costs 1.2 to 9.5 dB of conversion gain.
     - The series resistor and the replica's RC feed are removed.
     - Trim bench (``loss_db`` and conversion at 403 and 950 MHz), row ``wake_915``.
   * - R8
     - moderate
     - pfet_01v8 has a threshold near 1 V at long L, so a PMOS input pair at a 0.6 V common mode and 1.62 V has no room for its tail.
     - Input pairs use pfet_01v8_lvt, and vcm_q is set from the ss, 1.62 V, -20 C headroom.
     - Rows ``gain1_stability`` and ``gain2_stability`` at ss. Crossing runs are listed in ``signoff/pending`` until they are made.
   * - R9
     - moderate
     - Power-down was budgeted at exactly the 1 uA limit.
     - The budget is 0.45 uA for the LNA and 0.05 uA for every other block, with high-threshold or long power-down devices.
     - Row ``powerdown_current`` at ff (bench ``current``).
   * - R10
     - moderate
     - The carrier runs hold about 170,000 carrier cycles, and nobody had measured the time a step takes for the whole chain.
     - The wake benches print their CPU time and time a step (``cpu_s``, ``ms_per_step``). In the clean-clone CI run of commit 8434cdc the 403 MHz run took 186 s at 0.87 ms a step and the 950 MHz run 391 s at 0.80 ms a step at tt, so 30 steps a carrier cycle were kept.
     - CI time: the whole ``.ci/run`` of that commit took 22 minutes on 8 cores.

A second reading of the plan found the case below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - The supply bench had no RF, so no falling slicer edge set the armed latch and the flag stayed gated low. A ripple that lifts out2 past the upper threshold and never below the lower one would then count no false edge, although in use an earlier message leaves the latch set and the same ripple raises the flag.
     - The supply bench arms the flag with a weak carrier burst, shows that it is armed with a second burst that raises and drops the flag, resets the gain stages with cc_short after each burst so that the slicer rests low, and only then applies the square wave. Its measurement fails unless the flag made exactly that rise and fall before the ripple.
     - Rows ``supply_noise``, ``supply_noise_mismatch`` and ``supply_ripple_out2``, which holds out2's excursion to the 8 mV ripple budget.

Review of the first transistor chain
------------------------------------

The first chain was read as a designer reads it, with short scratch runs of its netlists and an audit of its benches and measurements. Every finding below was shown on a bench of the project before it was fixed, and no limit was eased. The reset that S1 added to the supply bench is withdrawn by D6, because the sequencer never makes it.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - D1
     - serious
     - The first carrier-filter resistor, 2 kohm into 4 pF, loaded the detector node and lna_out at the carrier, because the 4 pF is nearly a short there (99 ohm at 403 MHz). At tt, -40 dBm, 403 MHz and 4 uA a side the tone at det_out - rep_out was 22.6 mV pp, against 73 mV pp with 20 kohm into 0.4 pF.
     - The first resistor is raised well above the LNA's output impedance and chosen for loading and noise together, with the carrier kept 40 dB down at 400 MHz and the filter corner at most 4 MHz at ff.
     - Own row ``detector_tone`` (700 kHz tone at -40 dBm, 403 MHz and the committed code, every corner). Trim bench.
   * - D2
     - serious
     - With an ideal sink in place of the legs, the tone peaked near 2 uA a side (23.7 mV pp at tt), while the eight codes spanned 4 to 9.25 uA, so the trim search could only find the range's lower edge.
     - Filter capacitor and code range are chosen together so that the codes bracket the maximum over the bias line's -31 and +45 percent, and the code of largest conversion at tt is interior. The chain's gain is set from the lowest code's noise.
     - Row ``trim_code_committed``. Conversion against code at tt, ss and ff in ``doc/conversion.md``.
   * - D3
     - serious
     - slicer_noise was 4.22 mV rms at ff against 3 mV. About 2.1 mV of it was bias noise entering gain1 through its unfiltered tail-current gate line.
     - The gain stages' tail gate lines are filtered, both high-pass corners stay at or above 100 kHz at ss, and the gain follows the lowest code's noise.
     - Row ``slicer_noise`` at every corner and code (bench ``noise``, an estimate from .noise). Bench ``gain_stability`` prints the corners.
   * - D4
     - serious for layout
     - res_high_po is drawn only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and several resistors (4 um and 1 um wide) could not be drawn at their simulated value.
     - Every poly resistor of every block is at a drawable width, its length re-centred.
     - LVS of the drawn blocks. Rows ``s11``, ``lna_gm_rs`` and the trim bench re-run.
   * - D5
     - moderate
     - The LNA drew 2.51 mA at ff and 1.11 mA at ss, because its headers mirror a bias line that spreads by -31 and +45 percent, and the active current was judged at tt only.
     - The spread is narrowed where it is cheap. Own rows hold the LNA's current to its budget and the active current to 4 mA at every corner.
     - Own rows ``lna_current`` (``lna_ac.lna_ma``, at most 2 mA) and ``active_current_corners`` (``current.active_ma``, at most 4 mA), every corner.
   * - D6
     - serious
     - After an 8-cycle message at -40 dBm with no reset, out2 undershot by 92 to 246 mV and came to rest inside the hysteresis window centred on vcm_q, so the flag rose 1.7 to 1.9 us after the carrier stopped and stayed high at tt, ss and ff. The supply bench hid it by re-shorting the coupling capacitors after each burst.
     - The slicer is high while out2 is above a 40 mV window that lies wholly above vcm_q, so the end transient gives one last pulse and leaves the flag low. A window below vcm_q would fail, since the undershoot re-fires it. The supply bench arms the flag with a message, lets the chain settle with no reset, requires the flag low and only then applies the ripple.
     - Own rows ``message_end_low``, ``message_end_edges``, ``message_end_46_low`` and ``message_end_46_edges`` (messages at -40 and -46 dBm ending at three envelope phases, every corner). Rows ``supply_noise``, ``supply_noise_mismatch`` and ``supply_ripple_out2``.
   * - D7
     - serious for measurement
     - The settle measure returned 0 for a flat trace, so a dead bias (2.3e-14 A at ss under the planted start-up fault) passed bias_startup. Mutants of the measurement code passed every test: out2_mv from the larger lobe, out2_peak_mv from the upper lobe only, the first edge timed from the window start or checked over three windows, an arming check that accepted a fall before a rise.
     - A settle figure needs a live final value (half the line's nominal current for the bias, 0.3 V for lna_out) and a trace that moves, or it reports the whole span and fails its row. Known-answer cases kill each mutant.
     - Rows ``bias_startup`` and ``lna_startup`` with the fault ``bias_startup_polarity``. ``tests/test_measure.py`` and ``tests/test_trim.py``.
   * - D8
     - serious for measurement
     - The edge windows started at the envelope's minimum, where the chain's delay puts the flag's falls. At tt, 403 MHz and -50 dBm a flag with 18 clean edges counted one error, because a fall landed 8 ns before a boundary.
     - One fixed grid of exactly eight windows at the bench's period, phased from the median phase of the rising edges, with each boundary mid-way through the low interval.
     - ``tests/test_measure.py``: duty drifting from 47 to 53 percent and 30 percent duty give no error, and a missing pulse, a runt, a runt as the first edge and a stuck flag each count errors. A garbled raw file fails.

Review of the drawn core
------------------------

Once the LNA, detector and bias were drawn, the project at commit 3b7b707 was read again from its netlists and extractions. The reading used short scratch runs built from the CI run's own decks, 20 mismatch samples of the LNA bench, and a reading of the model, the measurements and the documents' figures. A clean-clone CI run of that commit passed every configuration. No limit was eased. E1, E7, E8 and E9 are still open and will be mended together with the baseband's work.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - E1
     - serious
     - A strong carrier jams the baseband. With a -20 dBm message at 403 MHz at ss, the flag rose once in four modulation cycles and made its last fall 6.19 us after the message, with one late edge (4.80 us at tt). The carrier steps det_out - rep_out by about -335 mV, gain1 pins out1 at 1.23 V and its inputs leave virtual ground, and out2 stays about 590 mV below vcm_q for 2 us after the start and 655 mV above it for 4.5 us after the end. No row drove more than -40 dBm.
     - Open, to be mended with the baseband's work. The DC step that reaches the AC-coupled stages will be limited, or recovered from within two modulation cycles, with the gain, noise, high-pass corners and supply rejection left as they are.
     - Own rows on strong messages at every corner, added with the fix.
   * - E2
     - serious
     - rf_in landed on about 1000 um of thin-oxide lvt gate with no diode. A 2 kV HBM pulse (about 1.3 A) found only the 274 ohm feedback resistor into stage 1's drains, and the chip's route to the pad would trip the antenna rule.
     - Secondary protection in the LNA cell, drawn with the LNA, which also serves as the antenna diode: the kit diode diode_pw2nd_05v5 from vssa to rf_in, and from rf_in to vdda the p+ to n-well drain junctions of a pfet_01v8 held off with its gate on vdda. The kit's diode_pd2nw_05v5 was drawn first; its model hangs an internal node on rf_in through picoohms, which doubled ngspice's Newton iterations in every chain run and took CI past 45 minutes, so the same junction is now drawn as the PMOS's drains (``doc/design_notes.rst``). They come to about 130 fF at zero bias, and the feedback resistor was retuned so that S11 at the ff crossing with res and cap high keeps more than 1 dB of margin. The primary clamp belongs to the chip's pad, and the datasheet states what the macro assumes of it.
     - Rows ``s11`` and ``wake_403``, ``wake_915`` and ``wake_950``, simulated with the diodes. LVS of the LNA (``signoff/lna.toml``). S11 of the ff crossing with res and cap high, recorded in ``doc/crossings.md`` (-11.30 dB, commit cdc6c66).
   * - E3
     - serious
     - The LNA's current and gm1 followed the mismatch of a single 4 by 0.5 um mirror reference, which the headers copied 266 to 1. In 20 mismatch samples, 7 drew more than 2 mA at ff (worst 2.119 mA) and 5 fell below gm1 Rs of 1.5 at ss (worst 1.396). The nominals sat 2 and 4.5 percent from the limits.
     - The headers take a threshold-referenced bias, VGS of an lvt NMOS over a res_high_po resistor, whose spread follows the resistor's, so the current stays near flat from ss to ff. The loop's devices are 4 um long and its output mirror is interdigitated with its input, which brings the current's sigma to about 1.5 percent. ``doc/design_notes.rst`` (LNA bias under mismatch) gives the figures.
     - Own rows ``lna_current_mismatch`` (``lna_ac.lna_ma`` at ff) and ``lna_gm_rs_mismatch`` (``lna_ac.gm_rs`` at ss), each in 30 mismatch samples.
   * - E4
     - moderate
     - -46 dBm at 915 MHz missed at ss and ff (10 and 16 edge errors, with the smaller lobe of out2 at 72.7 and 74.7 mV), because the drawn LNA gives about 3 dB less carrier there than its schematic. Stage 2 ran at 0.11 mA, and -40 dBm kept only 4 to 6 dB of margin at the top of the band.
     - Stage 2 runs at twice its former current, at a high current density (NMOS 20 um at L 0.25, PMOS 30 um), because its own capacitance, not the detector, loads lna_out. The LNA stays within 2 mA at ff in 30 samples. Three designs were run on the extraction; ``doc/design_notes.rst`` (Stage 2 and the top of the band) gives each.
     - Row ``sensitivity_46`` at every corner on the extracted core.
   * - E5
     - moderate
     - The stability row read its least mu, 1.017, at 1 MHz at ff, where the bench's own 100 pF block at lna_out made port 2 reflective. The chip has no block there. The same bench on the extracted LNA of commit 3b7b707 gives 1.0166 at 1 MHz at ff (scratch run).
     - The row keeps its range, 1 MHz to 20 GHz. Port 2 takes lna_out through 1 uF, port 1 keeps the 100 pF off-chip block and the 300 fF pad, and rf_in, vdda and vssa each come through a bond wire of 1 nH and 0.1 ohm. In the clean-clone CI run of commit 0ece9fb the least mu is 1.0245 (ss), at 18.8 GHz, and S12 at 950 MHz is -51.5 to -53.6 dB. S12 rose to about -35 dB only with 4 nH wires (scratch run).
     - Row ``lna_stability`` (bench ``lna_stability``, which also prints S12 at 950 MHz).
   * - E6
     - moderate
     - Rows were weaker than their names. The gain rows were read as the LNA's gain, although ``lna_ac`` takes v(lna_out)/v(rf_in) at the pin, about 6 dB above the gain from the source. The detector_tone limit, 1.2 mV, lay ten times below the result (12.355 mV at ff) and guarded nothing. The feedback resistor (2.85 by 1.145 um) was about 40 percent contact resistance, which spreads by 12.5 percent and has no temperature coefficient.
     - The gain rows state that they run from the rf_in pin to lna_out, loaded by the detector. detector_tone's limit is 6.5 mV, 5.6 dB below the worst corner of the clean-clone CI run of commit 6f9227f (12.355 mV at ff), so a tone halved fails. The feedback resistor is two strips of 5.73 by 6.4 um in parallel, about 218 ohm at tt, of which the body is about 83 percent.
     - Rows ``lna_gain_403`` and ``lna_gain_950`` (bench ``lna_ac``) and ``detector_tone``.
   * - E7
     - moderate
     - vssa and vssd are one ideal node in every bench, and the macro has no guard ring, so nothing shows that the 1 MHz clock, which runs in RUN inside the 100 kHz to 2 MHz baseband, stays out of the flag.
     - Open, to be mended with the baseband's work. A guard ring goes around the LNA and detector, and the supply bench takes vssa and vssd apart, each through a bond wire, with the sequencer clocking.
     - The supply bench with the sequencer, added with the fix.
   * - E8
     - minor
     - Some figures in the documents did not come from the run: the README's 1.8 mA while listening (the run gives 1.505 mA), gain1's 15.7 dB (the fit gives 16.30 to 16.51 dB) and the slicer's thresholds as design values. margin_sigma uses the design's 31 mV rather than the fitted fall, which gives about 5.0 sigma at ff rather than 6.08. Tests that assert substrings let "false_edges = 2" match "20", and ``doc/crossings.md`` came from an older commit.
     - Open, to be mended with the baseband's work. Figures are to come from the run, margin_sigma from the fitted threshold, tests are to assert exact values, and the crossings are to be rerun.
     - Review of the documents. ``tests/``.
   * - E9
     - minor
     - The model's fit decks retype the detector's device sizes from its netlist, so a resize breaks the fit without a warning. The project also has four readers of printed figures, a listening source block copied into six decks, and a README that repeats the datasheet's tables.
     - Open, to be mended with the baseband's work. Sizes are to be read from ``ip/``, with one reader, one include, and a README that points to the datasheet.
     - Rows ``model_agreement`` and ``gain1_fit`` (benches ``model`` and ``model_law``). ``tests/``.
   * - E10
     - serious
     - At ff, 1.98 V, res high, the start-up branch stays on and the LNA's bias loop oscillates.
     - xstart_sense at bias_n1's W/L, seven times the pull-ups' current.
     - Rows ``lna_loop_start`` and ``lna_loop_ring`` (``signoff/lna.toml``).

One more reviewer then read the plan's changes for these findings, by hand from the project's own figures, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 34 28 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - The LNA's current spread 2 to 1 from ss to ff (0.97 to 1.96 mA), because the headers followed the constant-gm line. Holding gm1 Rs of 1.5 at ss and 2 mA at ff in 30 samples left about 0.2 mA at ff for stage 2, its replica and a larger reference, while 3 dB more at 950 MHz needs about 1.5 times stage 2's current.
     - A constant-gm loop on the feedback resistor's poly was computed and rejected. At a fixed current gm1 is weakest at ff, so a gm1 held in proportion to 1/R still left about 1.9 mA at ff for gm1 Rs of 1.65 at ss. A threshold-referenced current is nearly flat over the corners and leaves margin on both rows, and stage 2 is sized after it, in samples.
     - Own rows ``lna_current_mismatch`` and ``lna_gm_rs_mismatch``. Row ``sensitivity_46``.
   * - P2
     - serious
     - A passive clamp, or a high-pass path that conducts harder for large steps, cannot bring gain1 back within two cycles at every corner. It needs about 0.5 uA at 0.2 V at ss and -20 C, and a device that gives it leaks about 0.6 uA at zero volts at ff and 85 C, which puts 63 kohm across gain1's 1.8 Mohm and moves its high-pass corner to several MHz.
     - Open with E1. The recovery must track the corner, for example a window comparator on out1 that closes the existing short switches, or a limit ahead of gain1. It acts alike on both sides and returns no charge into vcm_q. The strong runs start at -35 dBm.
     - The strong rows of E1.
   * - P3
     - moderate
     - S11's worst case is the ff crossing with res and cap high (-11.3 dB), not ss. 300 fF of diodes would take it to about -10.4 dB.
     - Diodes of about 150 fF in all, with at least 1 dB of margin on S11 at that crossing.
     - S11 of that crossing with the diodes, recorded in ``doc/crossings.md``.
   * - P4
     - moderate
     - Reading mu from 10 MHz up would rewrite the locked row's range and still measure the bench, because the low mu came from the bench's block at lna_out.
     - The range stays 1 MHz to 20 GHz, port 2 goes through 1 uF, and rf_in, vdda and vssa get bond wires (E5).
     - Row ``lna_stability``.
   * - P5
     - moderate
     - The chain sees the top's wiring only through the inter-block estimates, and 15 fF on lna_out costs 0.8 dB at 950 MHz, which a macro row at 403 MHz would never judge.
     - The macro's row is the LNA's gain at 950 MHz at lna_out on the macro's extraction. The estimates stay, rewritten from it and checked not to fall below it, and the lna_out pins of the LNA and detector face each other.
     - The macro's own configuration, which comes with the macro's layout.
