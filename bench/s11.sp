Pocwake LNA input match
.include $ROOT/bench/lna_harness.inc

* Port through the off-chip DC block and the pad
vport port 0 dc 0 ac 1 portnum 1 z0 50
cblock port rf_in 100p
cpad rf_in 0 300f

* The .sp analysis wants a second port, so it is left on its own load
vspare spare 0 dc 0 ac 0 portnum 2 z0 50
rspare spare 0 50

* LNA on the shared supply
xdut rf_in lna_out lna_ref ibias_lna rf_en vdda 0 lna

.control
set num_threads=1
* Keep every vector, because ngspice drops the S-parameters under any save list
sp lin 191 100e6 2e9
wrdata s11.txt S_1_1
.endc
.end
