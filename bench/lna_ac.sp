Pocwake LNA gain, match and output impedance
.include $ROOT/bench/lna_harness.inc

* The LNA on its own supply, so that its current can be read
vsupl supl 0 {vdd}
rsupl supl vdda_lna 1
xdut rf_in lna_out lna_ref ibias_lna rf_en vdda_lna 0 lna

* RF from 50 ohm through the off-chip DC block and the pad
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_a 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* Test current into the output, off until the impedance run
itest 0 lna_out dc 0 ac 0

* Test sources for stage 1's admittances, reaching rf_in and the inner nets through capacitors that
* stay at 1 aF until that run, so neither the operating point nor the other runs see them
vtest_in test_in 0 dc 0 ac 0
ctest_in test_in rf_in 1a
vtest_out test_out 0 dc 0 ac 0
ctest_out test_out xdut.stage1_out 1a
ctest_rail xdut.rail1 0 1a

.control
set num_threads=1
save v(rf_in) v(lna_out) vsupl#branch vtest_in#branch vtest_out#branch

* Take the supply current at the operating point
op
let lna_ma = abs(i(vsupl))*1e3
print lna_ma

* Measure gain from rf_in to lna_out at each band edge
ac lin 1 403e6 403e6
let gain_403_db = db(v(lna_out)/v(rf_in))
print gain_403_db
ac lin 1 950e6 950e6
let gain_950_db = db(v(lna_out)/v(rf_in))
print gain_950_db

* Take stage 1 gm as Y21 - Y12 at 10 MHz, with rf_in, stage1_out and rail1 held by 1 uF, because
* the extracted netlist has no device that a probe could name
alter @vrf[acmag] = 0
alter @ctest_in[capacitance] = 1e-6
alter @ctest_out[capacitance] = 1e-6
alter @ctest_rail[capacitance] = 1e-6
alter @vtest_in[acmag] = 1
ac lin 1 10e6 10e6
let y21 = -i(vtest_out)
alter @vtest_in[acmag] = 0
alter @vtest_out[acmag] = 1
ac lin 1 10e6 10e6
let y12 = -i(vtest_in)
let gm_rs = 50*real(ac3.y21 - y12)
print gm_rs
alter @vtest_out[acmag] = 0
alter @ctest_in[capacitance] = 1e-18
alter @ctest_out[capacitance] = 1e-18
alter @ctest_rail[capacitance] = 1e-18

* Drive the output with the input terminated
alter @vrf[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 950e6 950e6
let zout_ohm = abs(v(lna_out))
print zout_ohm
.endc
.end
