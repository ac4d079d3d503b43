Pocwake start-up of the bias and the LNA
.include $ROOT/ip/pocwake.spice
.include $ROOT/bench/controls.inc
.include $ROOT/bench/trim_code.inc

* Supplies ramp together in 1 us through board resistance
vsupa supa 0 pwl(0 0 1u {vdd})
rsupa supa vdda 1
vsupd supd 0 pwl(0 0 1u {vdd})
rsupd supd vccd 1

* RF port terminated through the DC block and the pad
rrf rf_a 0 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* bias_en follows the ramp and is dropped from 8 to 12 us, rf_en rises at 20 us
vbias_en bias_en_a 0 pwl(0 0 1u {vdd} 8u {vdd} 8.001u 0 12u 0 12.001u {vdd})
vrf_en rf_en_a 0 pwl(0 0 20u 0 20.001u {vdd})
vcc_short cc_short_a 0 pwl(0 0 1u {vdd})
vflag_en flag_en_a 0 0

xtop rf_in flag bias_en rf_en cc_short flag_en trim2 trim1 trim0 vdda 0 pocwake
xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f

.control
set num_threads=1
* Take the line current from gain1's mirror input, because the extracted bias has no device
* that a probe could name
save v(xtop.lna_out) @m.xtop.xgain1.xref.msky130_fd_pr__pfet_01v8[id]
tran 5n 30u
let ibias = @m.xtop.xgain1.xref.msky130_fd_pr__pfet_01v8[id]
let lna_out = v(xtop.lna_out)
write startup.raw ibias lna_out
.endc
.end
