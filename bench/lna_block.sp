Pocwake LNA alone, gain into a stand-in for the detector

* Supply through board resistance, bias line from an ideal 4.8 uA sink (the bias block's tt value)
vsup sup 0 {vdd}
rsup sup vdda 1
ibias ibias_lna 0 4.8u
vrf_en rf_en 0 {vdd}

* RF from 50 ohm through the off-chip DC block and the pad
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_a 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* The detector's and the replica's coupling capacitors into their diode nodes (1/gm near 6.8 kohm at
* 5 uA, 60 fF of gate and wiring)
xdut rf_in lna_out lna_ref ibias_lna rf_en vdda 0 lna
cdet lna_out ndet 300f
cdet_node ndet 0 60f
rdet_node ndet 0 6.8k
cref lna_ref nref 300f
cref_node nref 0 60f
rref_node nref 0 6.8k

.control
set num_threads=1
save v(rf_in) v(lna_out)
ac lin 1 950e6 950e6
let gain_950_db = db(v(lna_out)/v(rf_in))
print gain_950_db
.endc
.end
