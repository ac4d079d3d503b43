Pocwake enable to first flag edge with the sequencer acting
.param fc=403e6 pav_dbm=-40
.include $ROOT/bench/chain.inc
.include $ROOT/bench/seq_cosim.inc

* 1 MHz clock and the logic inputs through 50 ohm, en rising at 1 us with the carrier already on
* The clock starts 1.3 ns off the 0.5 us mark, because an edge there stalls the transient at the first clock edge
* (timestep too small at tt and ff).
vclk clk_s 0 pulse(0 {vdd} 0.5013u 1n 1n 0.499u 1u)
rclk clk_s clk 50
vrst_b rst_b_s 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst_b rst_b_s rst_b 50
ven en_s 0 pwl(0 0 1u 0 1.001u {vdd})
ren en_s en 50
xseq clk rst_b en bias_en rf_en cc_short flag_en vccd 0 seq_cosim

.control
set num_threads=1
save v(flag) v(xtop.out2) v(xtop.vcm_q) v(bias_en) v(rf_en) v(cc_short) v(flag_en)
tran 2n 32u 0 124p
let flag = v(flag)
let out2 = v(xtop.out2)
let vcm_q = v(xtop.vcm_q)
let flag_en = v(flag_en)
write wakeup.raw flag out2 vcm_q flag_en
.endc
.end
