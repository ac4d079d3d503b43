Pocwake gain stage loop gains and closed-loop response
.include $ROOT/ip/pocwake.spice
.include $ROOT/bench/trim_code.inc
.include $ROOT/bench/controls.inc

* Supplies through board resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vdd}
rsupd supd vccd 1

* Quiet 50 ohm source through the DC block and the pad
vrf rf_s 0 dc 0
rrf rf_s rf_a 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* Listening with the coupling short released
vbias_en bias_en_a 0 {vdd}
vrf_en rf_en_a 0 {vdd}
vcc_short cc_short_a 0 0
vflag_en flag_en_a 0 {vdd}

xtop rf_in flag bias_en rf_en cc_short flag_en trim2 trim1 trim0 vdda 0 pocwake
xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f

* Signal current into the detector node, for the closed-loop response
iexcite 0 xtop.xdet.ndet dc 0 ac 0

* Injections at each stage's series output resistor
* A current from the amplifier side to the output side stands for a voltage source in series with that resistor.
ivolt1 xtop.xgain1.ota_out xtop.out1 dc 0 ac 0
icurrent1 0 xtop.out1 dc 0 ac 0
ivolt2 xtop.xgain2.ota_out xtop.out2 dc 0 ac 0
icurrent2 0 xtop.out2 dc 0 ac 0

* Twin of the output resistors, whose impedance the loop gains need
xtwin twin 0 0 sky130_fd_pr__res_high_po w=1.41 l=3.2
itwin 0 twin dc 0 ac 1

.control
set num_threads=1
save v(xtop.det_out) v(xtop.rep_out) v(xtop.out1) v(xtop.out2) v(xtop.vcm_q) v(xtop.xgain1.ota_out) v(xtop.xgain2.ota_out) v(twin)

* Closed-loop gains and corners
alter iexcite acmag = 1
ac dec 40 1k 100meg
alter iexcite acmag = 0
let g1_db = db((v(xtop.out1) - v(xtop.vcm_q))/(v(xtop.rep_out) - v(xtop.det_out)))
let g2_db = db((v(xtop.out2) - v(xtop.vcm_q))/(v(xtop.out1) - v(xtop.vcm_q)))
meas ac g1_gain_db find g1_db at=700k
meas ac g2_gain_db find g2_db at=700k
meas ac g1_peak_db max g1_db
meas ac g2_peak_db max g2_db
let g1_corner_db = g1_peak_db - 3
let g2_corner_db = g2_peak_db - 3
meas ac g1_hp when g1_db=g1_corner_db rise=1
meas ac g1_lp when g1_db=g1_corner_db fall=last
meas ac g2_hp when g2_db=g2_corner_db rise=1
meas ac g2_lp when g2_db=g2_corner_db fall=last
let g1_hp_khz = g1_hp/1e3
let g1_lp_mhz = g1_lp/1e6
let g2_hp_khz = g2_hp/1e3
let g2_lp_mhz = g2_lp/1e6
echo "g1_hp_khz = $&g1_hp_khz"
echo "g1_lp_mhz = $&g1_lp_mhz"
echo "g2_hp_khz = $&g2_hp_khz"
echo "g2_lp_mhz = $&g2_lp_mhz"

* Gain1 loop, voltage then current injection
alter ivolt1 acmag = 1
ac dec 40 100 100meg
alter ivolt1 acmag = 0
let tv = (v(twin) - v(xtop.out1))/v(xtop.out1)
set volt1 = $curplot
alter icurrent1 acmag = 1
ac dec 40 100 100meg
alter icurrent1 acmag = 0
let returned = (v(xtop.out1) - v(xtop.xgain1.ota_out))/v(twin)
let ti = returned/(1 - returned)
let T1 = ({$volt1}.tv*ti - 1)/({$volt1}.tv + ti + 2)
wrdata loop1.txt T1

* Gain2 loop, voltage then current injection
alter ivolt2 acmag = 1
ac dec 40 100 100meg
alter ivolt2 acmag = 0
let tv = (v(twin) - v(xtop.out2))/v(xtop.out2)
set volt2 = $curplot
alter icurrent2 acmag = 1
ac dec 40 100 100meg
alter icurrent2 acmag = 0
let returned = (v(xtop.out2) - v(xtop.xgain2.ota_out))/v(twin)
let ti = returned/(1 - returned)
let T2 = ({$volt2}.tv*ti - 1)/({$volt2}.tv + ti + 2)
wrdata loop2.txt T2
.endc
.end
