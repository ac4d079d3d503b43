Pocwake LNA header bias loop, operating point and start-up

* One LNA with its supply, enable buffer, bias line and loads
* The bias line is a copy of the bias block's nfet_01v8 sink, mirrored from 4.8 uA (the bias block's tt value)
* that follows the supply.
.subckt lna_case sup rf_en_a iref_en
rsup sup vdda 1
rsupd sup vccd 1
xbuf_rf rf_en_a 0 0 vccd vccd rf_en sky130_fd_sc_hd__buf_2
bref 0 sink_d i = 4.8e-6 * v(iref_en) / {vdd}
xsink_ref sink_d sink_d 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xsink ibias_lna sink_d 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
cline ibias_lna 0 30f

* RF port terminated through the off-chip DC block and the pad
rrf rf_a 0 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* The detector's and the replica's coupling capacitors into their diode nodes
xdut rf_in lna_out lna_ref ibias_lna rf_en vdda 0 lna
cdet lna_out ndet 300f
cdet_node ndet 0 60f
rdet_node ndet 0 6.8k
cref lna_ref nref 300f
cref_node nref 0 60f
rref_node nref 0 6.8k
.ends lna_case

* Listening from the operating point, with a 100 fC kick into the loop at 5 us
vsup_op sup_op 0 {vdd}
vrf_op rf_op 0 {vdd}
xop sup_op rf_op sup_op lna_case
vkick kick_s 0 pwl(0 0 5u 0 5.01u 1)
rkick kick_s kick_a 1k
xkick_cap kick_a xop.xdut.bias_b sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Supply ramp in 1 us with rf_en following it
vsup_ramp sup_ramp 0 pwl(0 0 1u {vdd})
xramp sup_ramp sup_ramp sup_ramp lna_case

* rf_en step at 10 us with the supply up
vsup_step sup_step 0 {vdd}
vrf_step rf_step 0 pwl(0 0 10u 0 10.001u {vdd})
xstep sup_step rf_step sup_step lna_case

.control
set num_threads=1
save v(xop.xdut.start) v(xop.xdut.header_gate) v(xramp.xdut.start) v(xstep.xdut.start)
+ i(vsup_op) i(vsup_ramp) i(vsup_step)
tran 10n 40u

* Loop at rest 25 to 35 us after the kick
meas tran ring pp v(xop.xdut.header_gate) from=30u to=40u
let ring_mv = 1000 * ring
print ring_mv

* Start node and supply current at the end of each case
meas tran op_start avg v(xop.xdut.start) from=30u to=40u
meas tran op_supply avg i(vsup_op) from=30u to=40u
meas tran ramp_start avg v(xramp.xdut.start) from=30u to=40u
meas tran ramp_supply avg i(vsup_ramp) from=30u to=40u
meas tran step_start avg v(xstep.xdut.start) from=30u to=40u
meas tran step_supply avg i(vsup_step) from=30u to=40u

* Highest start node and least current of the three cases
let starts = vector(3)
let starts[0] = op_start
let starts[1] = ramp_start
let starts[2] = step_start
let start_v = vecmax(starts)
print start_v
let supplies = vector(3)
let supplies[0] = op_supply
let supplies[1] = ramp_supply
let supplies[2] = step_supply
let lna_ma = -1000 * vecmax(supplies)
print lna_ma
.endc
.end
