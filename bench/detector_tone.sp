Pocwake detector tone at rep_out - det_out, 403 MHz at -40 dBm
.include $ROOT/bench/chain.inc
.include $ROOT/bench/controls.inc
.param fc=403e6 pav_dbm=-40

* Listening with the coupling released and the flag blanked
vbias_en bias_en_a 0 {vdd}
vrf_en rf_en_a 0 {vdd}
vcc_short cc_short_a 0 0
vflag_en flag_en_a 0 0

* Measure two tone periods after 0.7 us, projected on sine and cosine
.control
set num_threads=1
save v(xtop.det_out) v(xtop.rep_out)
tran 82.7p 3.5571u 0 82.7p
let pair = v(xtop.rep_out) - v(xtop.det_out)
meas tran pair_mean avg pair from=0.7u to=3.5571u
let pair_sin = (pair - pair_mean)*sin(2*pi*700e3*time)
let pair_cos = (pair - pair_mean)*cos(2*pi*700e3*time)
meas tran sin_part integ pair_sin from=0.7u to=3.5571u
meas tran cos_part integ pair_cos from=0.7u to=3.5571u
let tone = 2*sqrt(sin_part^2 + cos_part^2)/2.8571e-6
let tone_mv = tone*1e3
echo "detector_tone_mv = $&tone_mv"
.endc
.end
