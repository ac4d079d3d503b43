Pocwake wake-up with a 950 MHz carrier at -40 dBm
.param fc=950e6 pav_dbm=-40
.include $ROOT/bench/wake.inc

* 20 steps a carrier cycle
.tran 1n 17.8u 0 53p
.end
