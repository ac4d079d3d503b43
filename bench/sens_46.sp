Pocwake wake-up with a 915 MHz carrier at -46 dBm
.param fc=915e6 pav_dbm=-46
.include $ROOT/bench/wake.inc

* 20 steps a carrier cycle
.tran 1n 17.8u 0 55p
.end
