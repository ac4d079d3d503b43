* Pocwake chain harness without the trim code
.include $ROOT/ip/pocwake.spice
* Defaults, which a deck overrides after its include
.param depth=0.5 fm=700e3 t_rf=0 t_rf_end=1 t_rf2=1 t_rf2_end=1 ripple=0 t_ripple=1
.param emf={sqrt(400*pwr(10, (pav_dbm - 30)/10))}

* Supplies through board resistance, with an optional square wave on both
vsupa supa 0 {vdd}
vripa supa ripa pulse({-ripple/2} {ripple/2} {t_ripple} 1n 1n {0.5/fm - 1n} {1/fm})
rsupa ripa vdda 1
vsupd supd 0 {vdd}
vripd supd ripd pulse({-ripple/2} {ripple/2} {t_ripple} 1n 1n {0.5/fm - 1n} {1/fm})
rsupd ripd vccd 1

* RF from 50 ohm through the off-chip DC block and the pad, in up to two bursts
* The bursts are gated by pulse sources, whose edges are breakpoints. With a gate inside the B source the solver
* could step 20 ns at a time straight over a burst that starts after a long silence, and never see the carrier.
vburst1 burst1 0 pulse(0 1 {t_rf} 1e-11 1e-11 {max(t_rf_end - t_rf - 1e-11, 1e-12)} 10)
vburst2 burst2 0 pulse(0 1 {t_rf2} 1e-11 1e-11 {max(t_rf2_end - t_rf2 - 1e-11, 1e-12)} 10)
brf emf 0 v = {emf}*(1 + {depth}*sin(2*pi*{fm}*(time - {t_rf})))*sin(2*pi*{fc}*(time - {t_rf}))*(v(burst1) + v(burst2))
rrf emf rf_a 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* Receiver, with the flag loaded by a kit buffer
xtop rf_in flag bias_en rf_en cc_short flag_en trim2 trim1 trim0 vdda 0 pocwake
xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f
