* Pocwake chain harness
* The trim search includes chain_harness.inc with each code in turn, in place of the committed one.
.include $ROOT/bench/trim_code.inc
.include $ROOT/bench/chain_harness.inc
