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

The reset test first reported every output unknown. It set rst_n low in a declaration, which gives Icarus no event at time zero, so the asynchronous clear never fired. The testbench now starts its inputs unknown, as during a supply ramp, and applies their levels at 1 ns.

A duration of three cycles in BIAS passed the first cocotb bench, which read the durations from the RTL's own parameters. The bench now holds the durations of the sequencer table itself and checks the parameters against them.

The flow's antenna report is empty when the layout is clean, its timing report lists one path a group, and its metrics file keeps the leakage of the last corner only. The report parser counts antenna faults from the route log, takes the least slack of all groups, and reads leakage from the power report.

Supply bench
------------

The first supply runs left the carrier on and the ripple off, because the harness's default parameters came after the deck's own in the netlist, and ngspice takes the last definition. Decks now set their parameters after the harness is included.

A carrier burst that stopped abruptly left the slicer high. The two high-pass stages answer the end of the burst with an undershoot of about a quarter of the step at out2 (45 mV after a 190 mV step at -46 dBm, tt), which crosses the lower threshold 2 us after the burst. A weaker burst at -52 dBm gave too small a step to move the slicer at all. Fading each burst out instead did not serve every corner: over 4 us the recovery still crossed at ss (39 mV against 33.5 mV of hysteresis) and in one mismatch sample at tt, and over 8 us the swing at ff (38 mV) no longer reached its 45 mV threshold, so the flag stayed high. The step at out2 for a given carrier power spreads by two to one over the corners, while the window between the hysteresis and its undershoot is narrower than that. The bench now pulses cc_short for 1.2 us after each burst while the slicer is low, which resets the gain stages to vcm_q inside the hysteresis. The measurement checks that the flag made one rise and one fall before the ripple starts.

Note that a message which ends abruptly can leave the flag high in the same way until the next disturbance. No row of the specification covers the flag after a message, and this is left as it is.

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

The crossings (signoff sim with signoff/crossings/crossings.toml, same tree) all hold:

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
