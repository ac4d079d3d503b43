Design notes
============

Each entry is a failure met while the design was built, with its cause and the fix taken.

Bias reference
--------------

The first sizing of the constant-gm core gave 6.8 uA a line at tt and put vcm_q at 0.61 to 0.96 V across the corners. The degeneration resistor was too short for the weak-inversion law n Vt ln K / R at K = 4, because the core runs nearer moderate inversion than the hand figure assumed. The resistor was lengthened from 30 to 41 squares and the common-mode resistor trimmed, which gives 5.07 uA at tt, 4.04 uA at ss and 6.26 uA at ff, with vcm_q at 0.60, 0.48 and 0.76 V (scratch runs of the bias alone, loaded by PMOS diodes).

Detector
--------

With a single RC section of 2 kohm into 4 pF the carrier at det_out was only 26 dB below the detector node at 403 MHz, because the node is driven through Cc rather than through 1/gm at the carrier, so only the resistor works against the filter capacitor. A second section of 2 kohm into 1 pF, with its corner near 80 MHz, brings the ripple down by another 13 dB and leaves the 700 kHz envelope untouched (scratch run at tt, 32 mV carrier from 300 ohm: ripple 0.45 mV peak to peak, envelope 3.7 mV peak to peak).

Device tables
-------------

A second DC sweep of the PMOS gates after ``reset`` returned one operating point for every step. The table script now sweeps the NMOS gate once and drives the PMOS gates from vdd less that voltage, so both kinds are read from one sweep.

LNA
---

The first stage at 1.15 mA (240/400 um) gave gm1 Rs of 1.37 at tt and 1.23 at ff, below the 1.5 that keeps Rin near 50 ohm, because 85 C lowers gm/ID at a fixed current. Stage 1 now runs at about 1.5 mA in 480/480 um.

A 1.6 kohm feedback resistor left Rin far above 50 ohm and S11 near -3 dB. The resistor was cut to 274 ohm (4 um by 2.1 um of poly).

The bias lines spread by -31 and +45 percent once the resistor corners move with the transistors (3.34 uA at ss with res high and -20 C, 6.99 uA at ff with res low and 85 C), against the plus or minus 20 percent first assumed. gm1 Rs at ss fell to 1.54 and the LNA drew 2.5 mA at ff. Header 1 was raised from 310 to 330 fingers and the stage-2 header cut from 36 to 24 fingers to hold 1.68 mA at tt, and the feedback resistor was lengthened from 1.5 to 2.1 um to centre S11 again.

The .sp analysis refuses a single port, so the S11 bench terminates a spare second port in 50 ohm. A save list drops the S-parameter vectors, so both S-parameter benches keep every vector. ``ac lin 2`` between two frequencies gives a single point in ngspice 45, so the gain bench runs one analysis at each frequency.

Bias start-up
-------------

The start-up pull-up, one pfet_01v8 of 0.42 by 20 um, fails the model's parameter check at ss and -20 C (negative PCLM) in a run without ``ng_nomodcheck``. It is now two devices of 8 um in series, which keeps the sense current under 0.5 uA.

Sequencer
---------

Icarus 13 rejects the ``inside`` operator, so the state decode uses equality comparisons.

The reset test first reported every output unknown. It set rst_b low in a declaration, which gives Icarus no event at time zero, so the asynchronous clear never fired. The testbench now starts its inputs unknown, as during a supply ramp, and applies their levels at 1 ns.

A duration of three cycles in BIAS passed the first cocotb bench, which read the durations from the RTL's own parameters. The bench now holds the durations of the sequencer table itself and checks the parameters against them.

The flow's antenna report is empty when the layout is clean, its timing report lists one path a group, and its metrics file keeps the leakage of the last corner only. The report parser counts antenna faults from the route log, takes the least slack of all groups, and reads leakage from the power report.

Supply bench
------------

The first supply runs left the carrier on and the ripple off, because the harness's default parameters came after the deck's own in the netlist, and ngspice takes the last definition. Decks now set their parameters after the harness is included.

A carrier burst that stopped abruptly left the slicer high. The two high-pass stages answer the end of the burst with an undershoot of about a quarter of the step at out2 (45 mV after a 190 mV step at -46 dBm, tt), which crosses the lower threshold 2 us after the burst. A weaker burst at -52 dBm gave too small a step to move the slicer at all. Fading each burst out instead did not serve every corner: over 4 us the recovery still crossed at ss (39 mV against 33.5 mV of hysteresis) and in one mismatch sample at tt, and over 8 us the swing at ff (38 mV) no longer reached its 45 mV threshold, so the flag stayed high. The step at out2 for a given carrier power spreads by two to one over the corners, while the window between the hysteresis and its undershoot is narrower than that. The bench now pulses cc_short for 1.2 us after each burst while the slicer is low, which resets the gain stages to vcm_q inside the hysteresis. The measurement checks that the flag made one rise and one fall before the ripple starts.

A message which ended abruptly left the flag high in the same way. That fault, and the slicer window that mends it, are described under the gain stages and slicer after the detector's filter change.

Gain stages and slicer
----------------------

gain1 first gave 23 uV rms of input noise. The kit's NMOS thermal noise is about three times the textbook figure, so the mirror load out-noised the input pair. A 7.5 kohm poly degeneration in the mirror and a 50 uA tail bring it to 20 uV at tt.

gain2 peaked by 3.5 dB at 200 kHz with a 0.1 pF feedback capacitor, because the 14.5 Mohm feedback resistor's own 0.58 pF to the substrate swamped it. The stage now uses 0.2 pF, 2.15 pF at the input and 7 Mohm.

The slicer's reference input coupled its tail into vcm_q and put the det_out signal on it, 6.8 dB above the signal itself at 700 kHz. A series RC on the reference added dynamic hysteresis and slowed the slicer from 43 to 68 ns, so a 4 pF capacitor from vcm_q to vssa inside the slicer is used instead.

Logic PMOS devices of 0.15 um leaked 280 nA in the slicer and 37 nA in each coupling-short inverter at ff, 85 C, where pfet_01v8 at that length leaks about 52 nA/um. Every logic PMOS is now 0.25 um long.

The input-pair wells on vdda coupled the 30 mV supply steps into gain2's high-impedance inverting input and into the slicer, and moved out2 by plus or minus 30 mV. The wells of those pairs are tied to their tails, and gain2's non-inverting input carries a copy of the input and feedback network to vcm_q. That cut gain2's upper swing at ff to 0.37 V, so its pair became 40 um by 3.75 um on a 30 uA tail.

The kit's pfet_01v8_lvt mismatch is 10.9 mV um a device, not the 6 mV um first assumed, so 20 um2 pairs would give 3.4 mV of sigma. The input pairs are 150 um2 and gain2's mirror 128 um2, which gives 7.6 mV at three sigma for gain2 and the slicer (100 samples each at tt).

The flag made a 0.8 ns runt at ff because armed rose before the flag gate saw the slicer fall. armed is now set from an inverter on the buffered slicer signal itself.

A 5 uA slicer tail with 4 um loads took 130 ns on the 700 kHz sine. A 10 uA tail and 2 um loads bring it to 45 ns at tt and 49 ns at ss.

Trim range
----------

The first trim run at tt (signoff sim, bench trim) found the conversion falling over the whole range, from 10.5 mV at 403 MHz and 8.0 mV at 950 MHz at code 0 (4 uA a side) to 8.1 and 6.1 mV at code 7 (9.25 uA). The square-law device leaves weak inversion as its current rises, so its gm/ID and the second derivative that rectifies both fall, and the peak lies at or below 4 uA. The pair's noise sets that floor: codes 0 and 1 give 31.7 and 30.2 uV against the 30 uV budget. The trim search therefore takes the largest conversion at the weaker carrier among the codes within the noise budget, which is code 2 (9.9 and 7.5 mV, 29.8 uV), and that code is committed. The range does not bracket a peak, as was planned, because the noise budget cuts it off first.

Wake-up bench
-------------

The wakeup bench stalled with a timestep too small at 0.5 us, the clock's first edge, at tt and ff. An edge exactly on the 0.5 us mark, which the 80 ps step limit divides evenly, stopped the solver where the co-simulated sequencer samples its inputs. The clock now starts 1.3 ns later, and the bench runs at every corner.

LNA current and first-stage gm
------------------------------

The LNA drew 2.51 mA at ff and 1.11 mA at ss in lna_ac, against a budget of 1.6 mA at tt and at most
2 mA, because the headers copy the bias line and that line moves from -26 to +38 percent over the
corners. The headers of stage 1 were cut from 330 to 266 fingers (1.25 mA at tt). To keep gm1 Rs at
1.5 with 0.97 mA at ss, stage 1's NMOS went from L 0.35 to L 0.18, which gives more gm per current and
less gate area. The row lna_current (at most 2 mA, every corner) and active_current_corners (at most
4 mA, every corner) were added.

Results of lna_ac, s11 and lna_stability on the extracted LNA and bias (signoff sim on the tree committed as 04e3d04, with the detector still a schematic):

======  ======  ============  ============  =====  ========  ======
Corner  I (mA)  403 MHz (dB)  950 MHz (dB)  gm Rs  S11 (dB)  mu min
======  ======  ============  ============  =====  ========  ======
tt      1.374   30.17         24.06         1.815  -16.45    1.020
ss      0.972   29.90         22.61         1.568  -13.66    1.025
ff      1.956   28.58         24.09         2.059  -17.00    1.017
======  ======  ============  ============  =====  ========  ======

The crossings (signoff sim with the crossing configurations under signoff/crossings/, same tree) all hold:

================  ======  ============  ============  =====  ========
Corner            I (mA)  403 MHz (dB)  950 MHz (dB)  gm Rs  S11 (dB)
================  ======  ============  ============  =====  ========
ss_hot            1.336   29.53         22.29         1.558  -11.96
ff_cold_low       1.319   29.63         24.51         1.984  -19.51
ss_passives_low   1.323   30.77         25.07         2.022  -18.70
ff_passives_high  1.452   27.92         22.13         1.614  -11.20
================  ======  ============  ============  =====  ========

Note that gm Rs at ss (1.568) and the current at ff (1.956 mA) both sit within 5 percent of their
limits. Both follow the bias line, so a change that widens the line's spread will miss one of them.

gm1 Rs on the extracted netlist
-------------------------------

lna_ac took gm1 from the probe of a named device, which the extracted netlist does not have. The bench
now takes gm1 Rs as 50 times the real part of Y21 - Y12 of stage 1 at 10 MHz, driving rf_in and
stage1_out through capacitors that are 1 aF except in that run. The schematic and the extraction give
the same figure to four digits (1.815 at tt).

Chain transients on the extraction
----------------------------------

Magic extracts each finger as its own transistor (444 in the LNA), and a chain transient on that
netlist ran about three times slower than on the schematic. layout/merge.py joins parallel fingers with the same model, gate,
bulk, size and nets into one device with nf fingers, keeping every wiring capacitance. The chain
simulates build/extracted/CELL.merged.spice.

Bias layout short
-----------------

signoff extract of the bias failed LVS with vbn shorted to vssa (one MIM and one nfet lost, 15 nets
against 16). The 15 um decoupling capacitor on vbn had one NMOS unit boundary under it, so its vssa
riser landed at x = 171.54 um while its vbn riser sat at the plate centre, 172.34 um. The two 0.8 um
straps on metal 3 touched. The top-plate riser is now moved 3 um from the bottom one whenever they lie
closer than 2.5 um. A connectivity probe with KLayout, cutting the layout in horizontal bands, placed
the short between the vbn and vbn_p buses.

Magic's device generator takes w per finger, whereas the schematics give the total width. The bias
units are drawn at w 8 (NMOS) and 6.7 (PMOS) with nf 2, two units a device.

Start-up bench on the extracted bias
------------------------------------

bench/startup.sp probed the drain current of xsink_g1, which no longer exists once the bias is
extracted. It now reads the current of gain1's mirror input (xref), which carries the same line. The
figure at ss rose from 0.91 to 2.60 us (2.58 us on the schematic bias, so the extraction is not the
cause), because the line's own decoupling at gain1 still charges after the sink has settled.

======  =========  ========
Corner  bias (us)  LNA (us)
======  =========  ========
tt      1.67       0.89
ss      2.60       1.25
ff      1.04       0.60
======  =========  ========

Planted fault on a drawn bias
-----------------------------

Once the bias is drawn, the chain simulates its extraction, so a patch of ip/bias.spice alone moved
no figure and would also fail the LVS match that make runs before merging. The patch of
bias_startup_polarity now carries the same slip into layout/bias.py, and the fault rebuilds with
make build/extracted/bias.merged.spice. In a patched copy of the tree the bias is dead at every corner
(final line current near 1e-20 A) and startup gives bias_settle_us = 7.9 at tt, ss and ff against
the 3 us limit.

Pictures
--------

layout/png.py saved square pictures, because the view's box after zoom_fit is the viewport and not the
cell. It now zooms to the top cell's bounding box.

The startup bench at the crossings (extracted LNA and bias, tree of 04e3d04) gives 2.17, 1.41, 1.61 and
1.47 us for the bias and 1.20, 0.81, 0.92 and 0.79 us for the LNA at ss_hot, ff_cold_low,
ss_passives_low and ff_passives_high.

Detector carrier filter, trim range and drawing
-----------------------------------------------
The first carrier filter, 2 kohm into 4 pF, loaded the carrier. At 403 MHz the 4 pF is about 100 ohm, so the
2 kohm resistor hung on the diode node behind 0.33 pF of coupling and, through it, on lna_out, whose output
impedance is about 1 kohm. The tone at rep_out - det_out was 22.6 mV peak to peak at tt, -40 dBm and 4 uA a side.
The first section is now 18 kohm (0.69 by 37 um) into 0.4 pF and the second 2 kohm (1.41 by 7.5 um) into 1 pF.
The resistor was chosen near the top of the 5 to 20 kohm range, where it still loads lna_out little and its noise
stays near the pair's. The carrier is 45 dB below the diode node at det_out at 400 MHz at tt, 48 dB at ss and
42 dB at ff (scratch AC run of the detector with the bias and gain1, code 0).

The trim range missed the conversion maximum. Its codes spanned 4 to 9.25 uA a side while the maximum with the
4 pF filter lay near 2 uA, so the search could only pick the range's edge. The smaller filter moves the maximum
lower still. The legs are now units of 0.625 uA of the reference (1.875 uA base, legs of 0.625, 1.25 and
2.5 uA), so the codes span 1.875 to 6.25 uA. The trim bench at tt (extracted LNA, detector schematic) now finds
its maximum at code 2 (3.125 uA), 22.5 mV peak at 403 MHz and 8.04 mV at 950 MHz, and the curve falls on both
sides, to 21.97 and 20.74 mV at 403 MHz at codes 0 and 7.

The trim bench loaded gain1 with 0.2 pF instead of gain2's 2.15 pF input. The harness now loads out1 with
2.15 pF of MIM.

The trim search kept only codes within a noise limit of its own and had no test of its choice. It now takes the
code of largest conversion at the weaker carrier, with a tie going to the higher code, and refuses a run with a
code or a figure missing. Known-answer cases cover an interior maximum, both orders, ties and garbled input.

At the lowest code Cc/gm is 8 ns at tt and 9 ns at ss, past the 5 ns of the architecture. The supply's 700 kHz
residual was therefore measured on each path instead (scratch run, 30 mV peak to peak square wave on vdda and
vccd, bias, LNA, detector at code 0 and gain1). Each output carries about 1 mV of it (0.99 mV at tt, 1.16 mV at
ss, 0.81 mV at ff), but the same figure appears with lna_out and lna_ref replaced by a quiet source (0.97 mV at
tt, 1.14 mV at ss). It enters through gain1's 4 pF input capacitors from its input nodes, which move by 1.8 to
2 mV, and the pair cancels it to 0.01 mV. The Cc path carries about 0.02 mV, because the LNA's headers leave only
0.5 mV at lna_out. Cc stays at 0.33 pF.

An earlier comment on Cc gave each path's residual as 0.27 mV. No run reproduced it, and the comment now gives
the figures above.

The trim choice moved from code 2 to code 3 once the detector was drawn. With the detector schematic (wire
estimates in) and the schematic bias, the trim bench at tt found 8.04 mV at code 2 and 7.92 mV at code 3 at
950 MHz. With the lna, bias and detector extracted it found 5.214 mV at code 2 and 5.218 mV at code 3, so the
committed code 2 missed trim_code_committed by one code. The maximum is flat, with codes 1 to 4 within 2 percent
at tt, and any change to the LNA or the detector's node can move the choice by one code. bench/trim_code.inc was
regenerated with ``make trim`` on the extracted chain, which gives code 3. The conversion falls on both sides of
the maximum at every corner, and the bench chose code 3 at ss and code 1 at ff (``make conversion``), so the
eight currents bracket it over the bias line's -31 and +45 percent.

The drawn detector converts 2.3 dB less than its schematic in the same chain (trim harness at tt, code 3,
403 MHz, extracted lna and bias: 17.71 mV against 23.10 mV at rep_out - det_out). The carrier at the diode node
falls from 92.9 to 77.9 mV, because the drawn node carries about 35 fF more than the schematic. Of this 19.5 fF
is to vssa, and the rest couples to the leg and switch nets, to the replica node (4.8 fF) and to the trim lines.
The node's track runs the width of the interdigitated leg row (about 90 um) to reach the trim switches beyond its
end, and the switched-in leg nets add their own wiring. With the node's parasitic capacitors removed from the
extraction the carrier at the node comes back to 91.2 mV. The tone row still holds with a wide margin on the
extracted detector (16.6 mV at tt, 16.0 mV at ss and 11.1 mV at ff, against 1.2 mV), so the layout is left as
it is for now. A shorter leg row (two rows of units) or a poly resistor between the leg network and the diode
node could recover part of the loss. Neither has been tried.

The pair's noise falls only 11 percent from code 0 to code 7 (38.7 to 34.6 uV rms at tt), far less than the
1/sqrt(I) of shot noise. A breakdown at code 0 and tt (scratch .noise of the trim harness, extracted lna, bias
and detector) gives 45 percent of the noise power to the two diodes, 27 percent to the two 18 kohm filter
resistors and 20 percent to the two 1.875 uA base legs. Only the diodes and legs scale with the code.

The diode nodes of the drawn pair were shortened. In the first drawing the base units sat spread through the
leg row and the trim switches beyond its end, so the node's track crossed the whole row (about 90 um) and six
columns ran from the row through the channel to it. The extraction gave each node 34.8 fF besides the coupling
capacitor. The row now holds the base units and the six trim switches in its middle, with the switched units
outside them, so the long leg nets lie behind the switches, where the carrier does not reach. The node runs in
two short pieces, one along the top of the channel for the row (on the heights of the logic lines, which end
beyond the row) and one along the bottom for the diodes, joined by the column down to the coupling capacitor.
The replica's switches are mirrored copies of the detector's, so that both nodes have the same neighbours.

Two smaller changes followed. Each diode unit is two 2.5 um fingers about a shared drain, which halves the drain
junction on the node. The coupling capacitor has its top plate on the node, so the bottom plate's 4.4 fF to the
substrate loads lna_out instead. The schematic follows both (nf=4 on the diodes, the Cc terminals swapped).

Each step was extracted and run in the trim harness at tt, code 3, 403 MHz (scratch copy of the bench's deck,
same lna, bias and gain1).

=========================================  =========  =========  ===============
Layout                                     ndet (fF)  nrep (fF)  Conversion (mV)
=========================================  =========  =========  ===============
Committed (d1ede4e)                        34.8       34.7       17.71
Base units and switches in the middle      28.5       28.9       not run
Row pieces on the top of the channel       22.6       23.4       19.13
Cc top plate on the node                   18.9       19.7       19.24
Diodes with shared drains                  18.8       19.9       19.39
Replica switches mirrored                  18.8       19.0       19.39
=========================================  =========  =========  ===============

The node figures leave out the 14.1 fF from the node to lna_out beside Cc. The plate swap alone gained only
0.6 percent, because lna_out drops by about as much as the node gains.

The trim bench at tt (``signoff sim signoff/pocwake.toml trim --corner tt``, working tree of 3021839, with gain1 and gain2 still changing, extracted lna,
bias and detector) now gives the following, in mV peak of the 700 kHz tone at rep_out - det_out and uV rms.

========  =====  =====  =====  =====  =====  =====  =====  =====
Code      0      1      2      3      4      5      6      7
========  =====  =====  =====  =====  =====  =====  =====  =====
403 MHz   18.56  19.26  19.42  19.39  19.08  18.82  18.42  18.06
950 MHz   5.91   6.11   6.16   6.15   6.07   5.99   5.88   5.78
Noise     38.59  37.60  36.82  36.19  35.67  35.24  34.88  34.56
========  =====  =====  =====  =====  =====  =====  =====  =====

At code 3 the conversion rose from 17.71 to 19.39 mV at 403 MHz (0.79 dB) and from 5.22 to 6.15 mV at
950 MHz (1.42 dB), and the carrier loss from lna_out to the node fell from 3.02 to 2.27 dB. The bench's choice
moved from code 3 back to code 2 (6.162 against 6.147 mV at 950 MHz), so trim_code_committed misses by one
code until ``make trim`` is rerun.

The drawn pair still converts 1.5 dB less than its schematic (23.10 mV), and 22.31 mV was reached with every
parasitic capacitor of both nodes removed from the committed extraction. A split extraction, with the row's
piece of the node cut off, puts 7.3 fF of the remaining wiring on the row's side, plus the drains of the base
units and switches. A cascode on the base leg, like the switched legs have, with the cascodes placed beside the
quad would hide most of that, but it was not tried. A poly resistor between the legs and the node was not used.
res_high_po has about 320 ohm per square, so 50 kohm is 0.35 by 55 um, and the resistor's own capacitance and
its loss at the carrier would take back most of what it hides.

detector_tone (``signoff sim signoff/pocwake.toml detector_tone --corner X``, committed code 3, working tree of 3021839, with gain1 and gain2 still changing)
rose from 16.64 to 18.27 mV at tt, from 15.99 to 17.68 mV at ss and from 11.10 to 12.07 mV at ff. The figures
before are those of d1ede4e, and reruns of its extraction in the present tree gave 15.99 mV at ss and 11.10 mV
at ff again. The block row detector_block_tone gives 2.21, 2.30 and 2.05 mV at tt, ss and ff
(``signoff run signoff/detector.toml``, PASS, replica_gate_contact caught by LVS). The block grew from 22595 to
22720 um2.

Gain stages and slicer after the detector's filter change
---------------------------------------------------------
The flag stayed high after every message. The slicer's hysteresis window was centred on vcm_q, and when a message's carrier stopped, out2 jumped up, undershot by 92 to 246 mV and came to rest at vcm_q inside the window, so the slicer kept whatever state the undershoot left. After an 8-cycle message at -40 dBm with no reset, the flag rose 1.7 to 1.9 us after the carrier stopped and stayed high at tt, ss and ff. The supply bench hid this, because it pulsed cc_short after each burst, which the sequencer never does. The slicer now compares out2 with a reference lifted above vcm_q by a copy of its bias current through 195 kohm of poly, and the same current is drawn back out of vcm_q. Its inputs were swapped so that it is high while out2 is above the window. The falling threshold is vcm_q + 31.3 mV at tt, 32.1 mV at ss and 31.2 mV at ff, and the rising threshold is 40, 33 and 50 mV higher (scratch slicer bench, slow ramp on out2). The end of a message now gives one last pulse, and the undershoot moves out2 away from the rising threshold, so the flag stays low. The message_end and message_end_46 benches cover this at every corner, and the supply bench now arms the flag with a message and lets the chain settle with no reset.

The tail-current gates of both gain stages took the bias line's noise across the whole band. With the old detector filter, slicer_noise was 4.22 mV rms at ff and code 0 (noise bench), of which about 2.1 mV came from the bias core through gain1's tail. Each tail gate now goes through 4 Mohm into 3.6 pF (an 11 kHz corner), and the resistor is shorted while cc_short is high, so the tails still settle with the bias line at power-up. The bias block now adds 0.2 mV at tt.

The lighter detector filter raised the tone at rep_out - det_out by about 10 dB and the pair's noise with it (39.5 uV rms at code 0, tt). With G1 at 20 dB, slicer_noise was 3.61 mV at tt, 3.22 mV at ss and 3.83 mV at ff at code 0 (noise bench, the tree committed as e97875c), and the detector pair with its 18 kohm filter resistors gave 3.28 mV of the 3.61 mV. gain1's feedback capacitors were raised from 0.32 to 0.55 pF, which sets G1 to 15.7 dB at tt, and its high-pass resistors were cut from 3.1 to 1.8 Mohm to hold the corner. slicer_noise is now 2.34 mV at tt, 2.09 mV at ss and 2.49 mV at ff, all at code 0. G1 was lowered by 4 dB rather than by the whole 10 dB. That meets the noise row with a sixth of it in hand and keeps the margin at -46 dBm and 915 MHz, where the detector gives about a third of its 403 MHz tone (sens_46 bench: out2's smaller lobe 183 mV at ss and 145 mV at ff, against rising thresholds of 65 and 81 mV).

The high-pass resistors had been shortened to raise the corners after the tail filters were added. The corners at ss are now 109.6 kHz for gain1 and 109.5 kHz for gain2 (gain_stability bench), against the 100 kHz that keeps the last pulse after a message short.

The series output resistors of both stages were 1 um wide, which the kit cannot draw. They are now 1.41 um by 3.2 um, and the stability bench's twin resistor matches them. The MIM capacitors wider than 30 um a side (gain1's inputs, gain2's inputs, the tail filters and the slicer's reference decoupling) are split into equal squares of at most 30 um.

The lifted reference adds the mismatch of a small current source to the slicer's offset. Over 30 mismatch samples at tt (scratch bench of gain2 and the slicer), the falling threshold less gain2's output offset was 30.2 mV on average with a sigma of 2.6 mV, which gives 7.8 mV at three sigma against the 8 mV budget. A lift source of four fingers with a quarter of the resistance cut the sigma only to 2.4 mV, because the slicer's pair and loads dominate, so the single device was kept.

In a scratch deck run without ``ng_nomodcheck``, the slicer's 0.42 um output-stage NMOS fingers failed the model's parameter check at ss and -20 C (negative Dsub). Scratch decks must use the same ngspice options as signoff.

The stretch row sensitivity_46 (-46 dBm at 915 MHz) passes on the schematic LNA at ss and ff but misses once the extracted LNA, bias and detector are simulated. The extracted LNA gives 20.5 to 22.9 mV of carrier at lna_out against 31 to 33 mV on the schematic, so out2's smaller lobe falls to the square of that ratio (sens_46 bench, extracted core, the tree committed as e97875c: 87 mV and no error at tt, 72 mV and 2 edge errors at ss, 74 mV and 16 edge errors at ff, against rising thresholds of 72, 65 and 81 mV). Raising G1 to recover it would cost the slicer noise margin at ff (2.47 mV against 3 mV), and the row gates nothing, so it is left as a listed miss.

CI time on the drawn chain
--------------------------

With the LNA, detector and bias extracted, a chain transient took 1.3 to 1.5 ms a step against 0.80 ms on the schematic, and the clean-clone `.ci/run` of commit 8090b0f took 39 minutes on 8 cores, over the 30 minutes aimed at. Nine chain runs above 900 MHz at 30 steps a carrier cycle took about 700 s each. The wake, sensitivity, onset and wake-up benches now run at 20 steps a carrier cycle. Single runs of the same tree with the coarser step (`signoff sim`) changed the figures by at most 3 percent against that CI run: wake_403 at ss gave 436.3 against 436.8 mV at out2 and 90.3 against 90.8 mV at lna_out, wake_915 at ss 263.7 against 262.6 mV, wake_950 at tt 302.4 against 293.5 mV, sens_46 at ff 16 edge errors as before (74.7 against 75.4 mV), onset at ff 2.29 us as before, and wakeup at ss 14.29 against 14.23 to 15.61 us over the corners. A 950 MHz run fell from 704 to 443 s of CPU.

Chain model
-----------

The model (``model/pocwake.va``) has one module a block. Its parameters come from seven block decks that the
model and model_law benches run at the corner (``pocwake/model.py``): the detector's passives and its diode device
alone, the chain's operating point and small-signal LNA gain, input admittance and coupling at 403, 915 and
950 MHz, a 0.3 us CW run at -30 dBm for the LNA's compression, the gain stages' response and input admittance, the
same stages overdriven, and the slicer on a slow ramp. The comparison then runs the transistor chain and the model
at -50, -45, -40, -35 and -30 dBm at 403 MHz and takes the worst ratio of the 700 kHz tones at rep_out - det_out.
All figures below are from ``signoff sim signoff/pocwake.toml model --corner tt`` on the uncommitted tree.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model
     - detector_error_db at tt
   * - 1
     - LNA with one pole, detector as an EKV diode, gain1's input as a capacitance
     - 1.30 dB. The model's tone was 0.2 to 1.3 dB low from -45 to -35 dBm, while its mean detector shift
       agreed within 2 percent.
   * - 2
     - LNA with two equal poles and, where its input is inductive, an inductor in place of a negative capacitance
     - 1.27 dB
   * - 3
     - gain1's input conductance at 700 kHz added, high-passed at 10 kHz
     - 0.81 dB, the model 0.8 dB low at -40 dBm
   * - 4
     - that conductance limited to gain1's linear input range
     - 0.91 dB, the model 0.9 dB low at -35 dBm

The first LNA model had one pole. At ss the gain falls from 27.5 at 403 MHz to 11.3 at 915 MHz, faster than one
pole allows, and the fit refused it. Two equal poles, one for each stage, fit every corner. At ss the LNA's input
susceptance at 403 MHz is -0.31 pF's worth, which cancelled the 300 fF pad, and the model's transient failed
with a time step too small at -28 dBm. The negative susceptance is now an inductor.

The EKV diode's exponent was clamped at 80 with min(), which froze the derivative and stopped Newton's method at
large swings. The soft-plus now returns its argument above 35, where the two agree to double precision.

The detector's mean shift agreed, so the missing tone lay in the baseband path. gain1's input admittance at
700 kHz, read from the gain deck, is 5.9 pF in parallel with -4.3 uS at tt, because the feedback bootstraps the
input capacitors. The negative conductance lifts the tone by about 0.5 dB through the pole that the detector's
31 kohm output makes with that capacitance, near 700 kHz. The model applies the conductance above 10 kHz only,
since at DC it would draw 2 uA from the detector node.

With the conductance unlimited, the model's out2 stuck high for 6 us at -20 dBm at ss (``make model-sweep``),
because 0.5 V of detector shift drove -2 uA into the detector node through it. The conductance now acts only over
gain1's linear input range, the smaller swing over the gain, since the bootstrap ends once out1 clips.

The gain stages' band-pass fit covers a third of the low corner up to 1.2 times the high corner. Above it the
capacitive-feedback stages fall more slowly than one pole (gain1 still gives 3.0 at 10 MHz at tt), which the model
leaves out because the envelope and its second harmonic lie below 1.5 MHz.

square_law_range (stretch) is 24 dB at tt and 22 dB at ss and ff (model_law). The output is taken as 10 log10
of the tone, since a square law makes the tone proportional to power, together with the pair's noise from .noise
(37 uV rms at tt from 100 kHz to 2 MHz). The noise sets the low end near -64 dBm and the diode's and LNA's
compression the high end near -40 dBm. The diode enters compression at an amplitude near n Ut, about 35 mV, and
the LNA's 29 dB puts that at -45 dBm at the diode node, so 35 dB would need the pair's noise 11 dB lower. The row
is left as a listed miss.

One shared reader of printed figures replaced the model's own in commit 67fcb81. It took a figure only where the
number ended its line, so it missed ngspice's ``.meas`` lines, which end with the time of the measure
(``out1_high = 7.11e-01 at= 7.54e-06``). The model and model_law benches then found no out1_high, and the
clean-clone CI run of 67fcb81 failed spec:model_agreement and spec:gain1_fit and so the gain1_feedback_doubled
fault. The shared reader and the Gauss-Newton and gain-deck clean-ups of that commit were withdrawn, so the
measurement code is again that of 6f9227f, whose CI run passed.

Trim bench on the chain harness
-------------------------------

The trim search now simulates the chain harness of the benches (``bench/chain_harness.inc``, which ``bench/chain.inc`` includes with the committed code) instead of its own harness of the LNA, detector, bias and gain1 with gain2's input capacitance as the load. Its figures at tt moved (``signoff sim signoff/pocwake.toml trim --corner tt``, uncommitted tree on 0ec3da0, against the CI run of 2454677). The carrier at lna_out fell by 5.6 percent at 403 MHz and 8.8 percent at 950 MHz, and the conversion by 5.7 and 14 percent (code 2: 19.42 to 18.31 mV and 6.16 to 5.30 mV). The carrier loss from lna_out to the diode node stayed within 0.2 percent, the pair noise rose by 1.2 to 1.5 percent, and the chosen code stayed 2 (5.301 against 5.288 mV at 950 MHz for code 3). The old harness lacked the top's estimated wire loads. A scratch rerun of its code 2, 950 MHz deck with the top's ``cw_`` capacitors added gave 43.94 mV at lna_out against 48.15 mV without them, which is the chain's own figure (wake_950 at tt, 43.9 mV). Code 2 at 403 MHz now gives 18.31 mV, as the chain's detector_tone bench does (18.32 mV at tt in the CI run of 2454677).

The trim run at tt took 18.5 minutes at 2 jobs against about 8 before, because every run now holds gain2 and the slicer. The bench now runs 4 jobs at once, since it runs at tt alone.

ngspice's ``.noise`` refuses an input source without an AC value ("doAnalyses: ac input not found") and then leaves ``onoise_total`` undefined. The chain harness drives rf_in from a B source, so the trim's noise decks set an AC magnitude on vsupa before the analysis. The output noise, the only figure read, does not depend on the choice.

Sensitivity on the transistors
------------------------------

``make sensitivity`` ran the wake bench at 403 and 915 MHz at tt, ss and ff on the uncommitted tree based on
0ec3da0 (build/sensitivity/results.csv). The extracted LNA, detector pair and bias were simulated, with the gain
stages and the slicer from their schematics. At 915 MHz the flag misses at -46 dBm at ss (10 edge errors, smaller
lobe of out2 72.7 mV) and ff (16 edge errors, 74.7 mV), as in the CI run of 2454677, and passes at -44 dBm (99.6
and 108.1 mV). At tt it passes at -46 dBm (80.2 mV) and misses at -48 dBm (58.0 mV). At 403 MHz the sensitivity is
about 4 to 8 dB better than at 915 MHz, because lna_out carries about twice the carrier there (45 mV against 23 mV
at -46 dBm, tt).

The lobe that passes or misses depends on the corner. At 403 MHz, ss passes at -52 dBm with a lobe of 78.2 mV,
while tt misses at -52 dBm with 79.4 mV (4 edge errors). The slicer's rising threshold is lower at ss, so equal
lobes give different results. The lobe alone does not predict a miss, and the model's sensitivity should be read
against each corner's own threshold.

ff is the worst corner at 403 MHz. Its lobe at -46 dBm is 189 mV, against 307 mV at tt and 304 mV at ss, although
lna_out is only 17 percent lower (37.6 mV against 45.3 mV). The loss is in the detector and the gain stages at
85 C rather than in the LNA.

Power set by ``signoff sim --at``
---------------------------------

``signoff sim ... --at pav_dbm=P`` refuses a deck that never uses ``{pav_dbm}`` itself, even when an include uses
the parameter (bench/chain.inc). Each of bench/wake_403.sp and bench/wake_915.sp now prints the power that it ran at
(``.meas tran carrier_dbm param={pav_dbm}``), and the search holds every run to the power that it asked for.

``signoff sim`` exits with 1 when a row misses at the set power. The first search took every miss as a failed run.
The search now accepts an exit of 1 only when the output shows a row that missed with a figure, and it still
requires every figure in the run's post.log.

Sequencer leakage at the power-down corner
------------------------------------------

The flow took leakage at its slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners, so seq_flow.leakage_nw
(467 nW, slow) was not taken at the analog blocks' power-down corner (ff, 1.98 V, 85 C). A fast_hot corner
(sky130_fd_sc_hd__ff_100C_1v95, the kit's nearest library) was added to flow/config.mk. The flow then gives
871 nW at fast_hot, about 0.45 uA from vccd, which is nine times the analog blocks' 0.048 uA (current bench, ff,
CI run of 2454677). The timing figures did not move (setup 19.01 ns, hold 0.10 ns, 0 route violations). The own
row sequencer_leakage_fast_hot prints it.

The flow's fast corner reports 30.4 nW, while OpenSTA alone on the same final netlist with only the
ff_n40C_1v95 library reports 0.66 nW. The slow corner agrees (467 nW both ways), and so does fast_hot within
3 percent (871 and 898 nW). The cause was not found. It does not change the worst figure.

LNA bias under mismatch
-----------------------

The first threshold-referenced loop copied its current into the header diode through an NMOS that sat in series
with that diode. At ss the stack needed the headers' VSG of 1.17 V and the NMOS's VGS of 0.69 V, more than the
1.62 V supply, so bias_b ran to the rail and the LNA drew 0.956 mA. The loop now runs in lvt devices, and an NMOS
mirror (bias_out) sinks its copy from the header diode.

The loop's enable switch first sat at the source of the PMOS copy, where its drop cut the copy's VSG: bias_n1 got
8.7 of the 12.2 uA of the loop's diode at tt. The switch now sits on the copy's drain side.

At ss the PMOS copy ran at 0.25 V of VSD and lost 13 percent of its current. The follower bias_n2 is now 40 um
wide at L 0.5, which lowers its VGS, and the loop's PMOS devices are 4 um long.

With the loop's devices at L 1 the LNA's current had a sigma of 2.9 percent in 30 mismatch samples at ff. At L 4,
with bias_n1 and bias_out interdigitated, it is 1.9 percent.

The loop rang when the LNA was enabled, and lna_out had not settled 7 us later at ss. 9 pF of MIM on bias_b, the
loop's high-impedance node, damps it. startup gave 0.77 us for the LNA at ss on the extracted core (signoff sim,
bench startup, commit 9da6e1f).

A constant-gm loop on the feedback resistor's poly was sized by hand and then with an ideal sink in place of the
loop (scratch lna_ac runs on the schematic, on the working tree that became commit 923ed7b). gm1 is weakest at ff
for a given current, so a gm1 held in proportion to 1/R needs about 1.9 mA at ff for gm1 Rs of 1.65 at ss, which
leaves no room for mismatch. The sink current against LNA current (mA) and gm1 Rs:

=====  ===========  ===========  ===========
Sink   tt           ss           ff
=====  ===========  ===========  ===========
4 uA   1.149, 1.57  1.092, 1.73  1.197, 1.37
5 uA   1.431, 1.88  1.359, 2.07  1.489, 1.65
6 uA   1.711, 2.17  1.623, 2.38  1.780, 1.91
7 uA   1.990, 2.45  1.884, 2.68  2.069, 2.15
=====  ===========  ===========  ===========

res_high_po moves by +9.7 percent at ss and -10.5 percent at ff in these decks, which is the spread that the
threshold reference VGS/R follows, so the current is nearly flat. On the extracted core of commit b268f93 (signoff sim, bench
lna_ac) it is 1.386, 1.625 and 1.840 mA at ss, tt and ff.

LNA start-up branch at the fast crossings with res high
-------------------------------------------------------

At ff and 1.98 V with res and cap high, at 85 C and at -20 C, the LNA's header bias loop did not settle. On the
extracted LNA alone (signoff sim, bench lna_loop, ff_passives_high, commit e047127) header_gate still swung 11.1 mV
peak-to-peak 25 us after a 100 fC kick into bias_b, and the start node sat at 0.61 V. No bench had looked at the
loop. lna_stability judges the RF two-port, and the startup row's 10 mV tolerance on lna_out is wider than the
oscillation's half-swing there.

The start-up branch did not switch off. Its two L 8 pull-ups, gated on en_b, give 0.38 to 1.15 uA, and their drive
grows with vdda and with fast PMOS. The sense device, W 2 at L 2, has bias_a on its gate, which falls to 0.47 V with
res high, and it sank only 0.94 uA there with start at 0.4 V. start rose until xstart_kick conducted into loop_g,
inside the loop, and the loop fell into a limit cycle through the half-on kick device.

Three sizes were tried on the schematic (scratch runs of lna_loop's three cases and of the operating point with
start held at 0.4 V, on the tree of e047127 with the sizes changed). The ratio is the current that the sense sinks
with start at 0.4 V over the pull-ups' current at ff_passives_high. The start time runs from the rf_en step to
90 percent of the LNA's final current at ss_hot, where the LNA starts slowest.

=========================  =====  ==========================  =================
Sense, pull-ups            Ratio  start at ff_passives_high    Start at ss_hot
=========================  =====  ==========================  =================
W 2, two L 8 (before)      0.88   434 mV mean, oscillating    0.475 us
W 8, two L 8               3.6    18.5 mV                     0.507 us
W 8, two L 16              7.2    8.6 mV                      0.649 us
W 16, two L 8              7.1    8.8 mV                      0.555 us
=========================  =====  ==========================  =================

Weaker pull-ups charge the start node more slowly, which cost the L 16 pull-ups 37 percent of start time. The last
line, which gives the sense the W/L of bias_n1 and keeps the pull-ups, was taken. On Magic's extraction (signoff run
of ``signoff/lna.toml`` on a clean clone of 1bee3d9) start sits at 1.6 to 8.8 mV at every corner and crossing of that
configuration, and header_gate moves less than 10 pV peak-to-peak 25 us after the kick. The kick device had been adding current to the loop at ff_passives_high, so the LNA's
current there fell from 1.440 to 1.337 mA and gm1 Rs from 1.403 to 1.325 (``make crossings`` on commits b3ca30a and
cdc6c66), while lna_startup there improved from 1.14 to 0.43 us. At ss, where the stronger sense releases the kick
earlier, lna_startup rose from 0.76 to 0.81 us (clean-clone CI runs of 0ece9fb and 12a5dfc). The next section
lists the hot crossings.

Bursts after a silence
----------------------

The clean-clone CI run of commit d510213 failed message_end_46 at ff: the flag did not rise and fall during the
second message of the first run, which starts at 35.4 us after 25 us of silence. out2 stayed within 1.3 mV of
vcm_q, and the raw file held 20 ns steps all through that burst. The burst was gated by unit steps inside the RF
B source, which give the solver no breakpoint, so with the 20 ns step limit of the silence it stepped over the
carrier's start and sampled a 403 MHz carrier too coarsely to see it. The same bench had passed on 0ece9fb by the
chance of its step sizes. The harness now gates each burst with a pulse source, whose edges are breakpoints, and
the bench gives 1.21, 1.06 and 0.88 us at ff with no late edge (signoff sim, bench message_end_46, working tree
after d510213).

LNA bias at the hot crossings with res high
-------------------------------------------

``make crossings`` on commit cdc6c66 (``doc/crossings.md``) finds lna_gm_rs missed at the two hot crossings with res
and cap high: gm1 Rs is 1.406 at ss_hot (1.377 mA) and 1.325 at ff_passives_high (1.337 mA), against at least 1.5.
S11 there is -13.29 and -11.30 dB, and the other benches of the page meet their rows. The currents at the corners
and crossings (lna_ac, extracted core; ss and ff from the clean-clone CI run of 12a5dfc, the crossings from that page)
are:

==================  ======  =====
Corner              I (mA)  gm Rs
==================  ======  =====
ss (cold, res high)  1.386  1.854
ss_passives_low      1.809  2.330
ff_cold_low          1.740  2.188
ff (hot, res low)    1.840  1.728
ss_hot               1.377  1.406
ff_passives_high     1.337  1.325
==================  ======  =====

The current follows the resistor's corner, about 16 percent each way, and hardly the transistors' or the
temperature, while gm1 per mA follows the temperature: about 1.3 per mA cold and 1.0 per mA hot. At 85 C gm1 Rs of
1.5 with the 4.5 percent of mismatch at three sigma needs about 1.58 mA with res high, and the same reference then
gives 1.58 / 0.73, about 2.18 mA, with res low, above the 2 mA limit. Every reference in proportion to 1/R has a
ratio of this kind, the bias block's constant-gm line too (4.04 to 6.26 uA, 0.78 between the res corners), because
the kit moves every resistor type together at the res corners. Holding both needs a reference free of the
resistor's spread, such as a trimmed one or a switched-capacitor constant-gm loop, which this design does not have.
The case is listed in ``signoff/pending`` with these figures.

Input protection and S11
------------------------

The first diodes were given with area=4e12, which an AC run of the LNA showed as about 7.5 fF in all, far below
the 150 fF planned. They are now area 70e12 (diode_pw2nd_05v5) and 120e12 (diode_pd2nw_05v5), about 130 fF in all
at zero bias.

With the diodes and the feedback strips at 8.4 um, S11 at the ff crossing with res and cap high was -10.0 dB on
the schematic. The input's parallel resistance there rises to about 78 ohm at 950 MHz, because the loop gain falls,
while the susceptance is fixed, so a smaller resistor helps. Strips of 7.1 and 6.4 um gave -11.13 and -11.95 dB on
the schematic. The extraction took that crossing to -10.78 dB at 6.4 um, and 5.7 um gave -11.48 dB (signoff sim
with signoff/crossings/ff_passives_high.toml, working tree of 923ed7b). Once stage 2 was made smaller (below), its
lighter load on stage1_out raised stage 1's loop gain, and the strips went back to 6.4 um for gain: the crossing
reads -11.96 dB on the extraction (signoff sim, bench s11, commit b268f93).

The p+ to n-well diode
----------------------

The clean-clone CI run of commit 54ffee7 took more than an hour on 8 cores, against 38 minutes for 6f9227f. A
950 MHz chain run took 1046 s of CPU at tt, 3.1 ms a step, with 5.6 Newton iterations a step. Short runs of the
same deck (0.5 us of the wake_950 bench at tt, scratch copies of the CI run's folder) gave 51,111 iterations with
both input diodes, 28,276 without diode_pd2nw_05v5 or with it replaced by a linear 75 fF, and 51,130 or so with
its junction current, either capacitance, its breakdown or its temperature terms set to zero in a scratch copy of
the kit's model. Only its series resistance mattered: the model sets rs to 600e-12 over the area, so its internal
node hangs on rf_in through picoohms, and with rs at 1 ohm, or 0.1 ohm of wire ahead of the anode, the run took
28,276 iterations again. The pw2nd diode has the same resistance, but its internal node sits on vssa.

The vdda-side protection is now the same p+ to n-well junction drawn as the drains of a pfet_01v8 whose gate,
source and well sit on vdda: 240 um in 16 strips at L 0.5, 68 fF at 915 MHz and 0.6 V against 65 fF for the
120 um2 diode (scratch AC run at tt). BSIM4 keeps the junction inside the device, and the short run took 28,275
iterations. S11 at the ff crossing with res and cap high reads -11.87 dB (signoff sim, bench s11), and the
power-down current at ff rose from 0.0500 to 0.0508 uA (bench current).

The model's compression fit at ss
--------------------------------

The clean-clone CI run of commit a92496a took 38.7 minutes and failed one row: the model_law bench at ss found no
compression to fit, 0.5442 V at lna_out in the -30 dBm CW run against 0.5402 V from the small-signal gain, a
0.06 dB expansion of the faster stage 2. A single CW run at -25 dBm at every corner fits, but then the tanh model
compresses too early below it, and model_agreement at tt rose from 1.36 to 2.50 dB (signoff sim, bench model).
The fit now runs the CW deck at -30 and -25 dBm and takes vsat from the weaker run that compresses, so tt and ff
keep the -30 dBm fit (model_agreement 1.36 dB at tt) and ss takes -25 dBm (gain1_fit met at tt, ss and ff,
model_law, working tree after a92496a).

Stage 2 and the top of the band
-------------------------------

sensitivity_46 (-46 dBm at 915 MHz, at most 0 edge errors) on the extracted core, signoff sim, bench sens_46:

========================================================  ===========  ===========  ===========
Design                                                    tt           ss           ff
========================================================  ===========  ===========  ===========
Before: stage 2 at 0.11 mA (clean-clone CI run, 6f9227f)  0, 80.2 mV   10, 72.7 mV  16, 74.7 mV
1: stage 2 at 1.5 times, 78/132 um, threshold bias        0, 90.7 mV   0, 121.9 mV  16, 45.4 mV
2: stage 2 at 26/44 um and 48 fingers, strips 5.7 um      0, 159.9 mV  0, 235.6 mV  16, 80.7 mV
3: stage 2 at 20/30 um, n at L 0.25, 52 fingers, 6.4 um   0, 235.1 mV  0, 309.7 mV  0, 115.8 mV
========================================================  ===========  ===========  ===========

Each cell gives the edge errors and the smaller lobe of out2 about vcm_q. Rows 1, 2 and 3 ran on the trees of
commits 923ed7b, 9da6e1f and b268f93 (row 2 on a layout with the replica's header well too close to stage 2's, fixed in
9da6e1f without touching the signal path).

The first attempt kept the current density of the old stage 2 and scaled it by 1.5. At ff it lost carrier: the
threshold bias holds the LNA near 1.75 mA there, where the old constant-gm line gave 1.96 mA, and stage 1's gain
fell with it (gain at 950 MHz from the pin 20.3 dB at ff on the extraction of 923ed7b, against 24.1 dB on that of 04e3d04). An AC run of the extracted LNA
at ff showed stage 2 losing 6 dB from 100 to 900 MHz, and its load was mostly its own devices: the drawn detector
presents 43 fF at lna_out (23 fF on the schematic), the LNA's wiring 15 fF, while the devices' own drain and gate
capacitance was about 150 fF. More width at the same density therefore bought little. Stage 2 at a third of the
width and a higher density (second attempt) gave 2.3 dB more at ff in a schematic sweep at the same current, and the
extraction moved lna_out at 915 MHz from 16.4 to 22.2 mV. The upper lobe at ff, 80.7 mV, still did not reach the
slicer's rising threshold, which lies near 83 mV above vcm_q at ff (slicer_rise_mv 83.26 in a model_law run at ff,
signoff sim, on the tree that became 0ece9fb).

The third attempt shortened stage 2's NMOS to 0.25 um at 20 um, narrowed its PMOS to 30 um, gave its header 52
fingers (0.24 mA at tt) and returned the feedback strips to 6.4 um. A schematic sweep at ff gave, from rf_in to
lna_out at 915 MHz:

=======================================  ======  ========
Stage 2 (n, p, header), strips           I (mA)  Gain (dB)
=======================================  ======  ========
26/0.35, 44, 48 fingers, 5.7 um          1.82    26.27
26/0.35, 44, 48 fingers, 6.4 um          1.82    26.78
26/0.35, 44, 48 fingers, 7.1 um          1.82    27.45
20/0.25, 36, 48 fingers, 6.4 um          1.82    27.28
20/0.25, 30, 52 fingers, 6.4 um          1.84    27.64
20/0.25, 36, 56 fingers, 6.4 um          1.86    27.68
=======================================  ======  ========

Strips of 7.1 um would leave S11 at the hot fast crossing with less than 1 dB to spare, and 56 fingers would bring
the ff current within 3 percent of 2 mA in samples, so the fifth line was taken. On the extraction the gain at
950 MHz at ff rose from 23.9 to 25.5 dB (lna_ac, commits 9da6e1f and b268f93).

Drawn LNA
---------

The guard ring's contact cuts were placed at positions that were not on the manufacturing grid, and KLayout gave
140 ct.1_b errors. The cut positions are now snapped once, at the first cut and at each step.

The via stack of the p diode's cathode came 0.27 um from the wide anode pad (m1.3ab and met1.3b). Its hook now
grows downward, away from the pad.

After stage 2 was narrowed, the replica's header rows, wider than its one-finger PMOS, came 0.58 um from stage 2's
header well (nwell.2a), and the vdda strap over them came 0.04 um from the ref_in strap (met3.2). The replica's
column now moves right until its header rows clear both.

Shared sizing rules
-------------------

The circuits in ``ip/`` follow these rules, so a device's own comment gives only the table row or the figure that sized it.

- Every inverter and logic gate in the bias, detector, gain stages and slicer has its p device 0.25 um long, because pfet_01v8 at 0.15 um leaks about 50 nA/um at ff and 85 C. The LNA's enable buffer and header pass gate still use 0.15 um.
- A minimum inverter is a 0.42 um nfet_01v8 and a 0.84 um pfet_01v8. Its delays come from the inverter delay table in ``doc/tables.md``. A NAND2 has 0.84 um n devices, so that its stack pulls down like a minimum inverter, and the flag gate's NAND3 has 1.26 um n devices.
- The coupling-short and bypass gates of the gain stages are minimum transmission gates, which keeps the charge kicked into the high-impedance inputs small.
- The bias mirror input of gain1, gain2 and the slicer is 4 um at L 1 (5 uA at gm/ID 10), and its gate line is held to vdda by 0.8 pF of MIM against supply steps.
- Matched devices (the halves of a pair or mirror, the replica's legs) are identical and are listed together under one comment.
- gain1, gain2, the slicer and the top carry estimated wire loads (the ``cw_`` capacitors), 2 to 10 fF inside a block, 15 to 20 fF on the signal nets between blocks, 30 fF on each bias line and 60 fF on vcm_q. The drawn lna, detector and bias carry none, because their extraction holds the wiring.
- Poly resistors are res_high_po at a width that the kit draws (0.35, 0.69, 1.41, 2.85 or 5.73 um). A resistor of a megaohm or more is split in four, so that its distributed capacitance to the substrate is modelled.
- No MIM capacitor is wider than 30 um on a side, so larger values are split into equal squares.
- The series output resistor of each gain stage (about 1 kohm) is where the stability testbench breaks the loop, and it is negligible against the stage's output resistance.
