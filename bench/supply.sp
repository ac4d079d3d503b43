Pocwake supply noise after a message
.param fc=403e6
.include $ROOT/bench/chain.inc
.include $ROOT/bench/controls.inc
.param pav_dbm=-40 t_rf=4e-6 t_rf_end={4e-6 + 4/fm} ripple=30m t_ripple=24e-6

* A message of four modulation cycles arms the flag and ends at 9.7 us. The chain then settles with no reset, the
* flag must be low, and the square wave runs on both supplies for 20 cycles from 24 us.
vbias_en bias_en_a 0 {vdd}
vrf_en rf_en_a 0 {vdd}
vcc_short cc_short_a 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vflag_en flag_en_a 0 pwl(0 0 3u 0 3.001u {vdd})

* About 15 steps a carrier cycle during the message from the truncation tolerance, 20 ns steps after it
.control
set num_threads=1
option trtol=0.5
save v(flag) v(xtop.out2) v(xtop.vcm_q)
tran 2n 52.6u 0 20n
let flag = v(flag)
let out2 = v(xtop.out2)
let vcm_q = v(xtop.vcm_q)
write supply.raw flag out2 vcm_q
.endc
.end
