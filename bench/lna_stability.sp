Pocwake LNA two-port stability
.include $ROOT/bench/lna_harness.inc

* Port 1 through the off-chip DC block, the bond wire and the pad
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rf_board 100p
lbond_rf rf_board rf_wire 1n
rbond_rf rf_wire rf_in 0.1
cpad rf_in vssa_lna 300f

* Port 2 at lna_out through 1 uF, because the chip has no block there and 100 pF reflects at 1 MHz
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 lna_out port2 1u

* LNA supplies through their own bond wires
lbond_vdda vdda vdda_wire 1n
rbond_vdda vdda_wire vdda_lna 0.1
lbond_vssa 0 vssa_wire 1n
rbond_vssa vssa_wire vssa_lna 0.1
xdut rf_in lna_out lna_ref ibias_lna rf_en vdda_lna vssa_lna lna

.control
set num_threads=1
* Keep every vector, because ngspice drops the S-parameters under any save list
sp dec 40 1e6 20e9
wrdata sparam.txt S_1_1 S_1_2 S_2_1 S_2_2

* Report the reverse isolation at the top of the band
sp lin 1 950e6 950e6
let s12_950_db = db(S_1_2)
print s12_950_db
.endc
.end
