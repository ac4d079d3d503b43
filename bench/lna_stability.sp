Pocwake LNA two-port stability
.include $ROOT/bench/lna_harness.inc

* Port 1 through the off-chip DC block and the pad
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rf_in 100p
cpad rf_in 0 300f

* Port 2 at the output through a DC block
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 lna_out port2 100p

* LNA on the shared supply
xdut rf_in lna_out lna_ref ibias_lna rf_en vdda 0 lna

.control
set num_threads=1
* Keep every vector, because ngspice drops the S-parameters under any save list
sp dec 40 1e6 20e9
wrdata sparam.txt S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
