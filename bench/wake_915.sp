Pocwake wake-up with a 915 MHz carrier at -40 dBm
.param fc=915e6 pav_dbm=-40
.include $ROOT/bench/wake.inc

* Print the power as run, since make sensitivity sets pav_dbm with signoff sim --at
.meas tran carrier_dbm param={pav_dbm}

* 20 steps a carrier cycle
.tran 1n 17.8u 0 55p
.end
