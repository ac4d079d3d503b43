Pocwake carrier onset while listening
.param fc=403e6 pav_dbm=-40
.include $ROOT/bench/chain.inc
.include $ROOT/bench/controls.inc
.param t_rf=8u

* Listening with no RF, the carrier switches on at 8 us
vbias_en bias_en_a 0 {vdd}
vrf_en rf_en_a 0 {vdd}
vcc_short cc_short_a 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vflag_en flag_en_a 0 pwl(0 0 3u 0 3.001u {vdd})

.control
set num_threads=1
save v(flag) v(xtop.out2) v(xtop.vcm_q)
tran 2n 33u 0 124p
let flag = v(flag)
let out2 = v(xtop.out2)
let vcm_q = v(xtop.vcm_q)
write onset.raw flag out2 vcm_q
.endc
.end
