Pocwake flag after a message at -46 dBm
.param fc=403e6 pav_dbm=-46
.include $ROOT/bench/chain.inc
.include $ROOT/bench/controls.inc
.param t_rf=4e-6 t_rf_end={4e-6 + 4.25/fm} t_rf2={4e-6 + 22/fm} t_rf2_end={4e-6 + 26.75/fm}

* Listening, coupling short released at 2 us and flag unblanked at 3 us
vbias_en bias_en_a 0 {vdd}
vrf_en rf_en_a 0 {vdd}
vcc_short cc_short_a 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vflag_en flag_en_a 0 pwl(0 0 3u 0 3.001u {vdd})

* Two runs, three messages of four modulation cycles, each followed by 25 us of silence
* A tight truncation tolerance gives about 15 steps a carrier cycle while a message lasts and 20 ns steps between
* messages, where a fixed step would spend most of the run on silence.
.control
set num_threads=1
option trtol=0.5
save v(flag) v(xtop.out2) v(xtop.vcm_q)

* End at the envelope's peak, then at its trough
tran 2n 67.3u 0 20n
let flag = v(flag)
let out2 = v(xtop.out2)
let vcm_q = v(xtop.vcm_q)
write message_end_a.raw flag out2 vcm_q

* End where the envelope rises through its mean
alterparam t_rf_end = 9.714286e-6
alterparam t_rf2 = 1
alterparam t_rf2_end = 1
reset
option trtol=0.5
tran 2n 34.8u 0 20n
let flag = v(flag)
let out2 = v(xtop.out2)
let vcm_q = v(xtop.vcm_q)
write message_end_b.raw flag out2 vcm_q
.endc
.end
