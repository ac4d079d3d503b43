Pocwake baseband noise estimate at the slicer for every trim code
.include $ROOT/ip/pocwake.spice
.include $ROOT/bench/controls.inc

* Supplies through board resistance
vsupa supa 0 {vdd}
rsupa supa vdda 1
vsupd supd 0 {vdd}
rsupd supd vccd 1

* Quiet 50 ohm source through the DC block and the pad
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_a 50
cblock rf_a rf_in 100p
cpad rf_in 0 300f

* Listening; trim pins from kit buffers whose inputs step through the codes
vbias_en bias_en_a 0 {vdd}
vrf_en rf_en_a 0 {vdd}
vcc_short cc_short_a 0 0
vflag_en flag_en_a 0 {vdd}
vtrim2 trim2_a 0 0
vtrim1 trim1_a 0 0
vtrim0 trim0_a 0 0
xbuf_trim2 trim2_a 0 0 vccd vccd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_a 0 0 vccd vccd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_a 0 0 vccd vccd trim0 sky130_fd_sc_hd__buf_2

xtop rf_in flag bias_en rf_en cc_short flag_en trim2 trim1 trim0 vdda 0 pocwake
xflag_load flag 0 0 vccd vccd flag_out sky130_fd_sc_hd__buf_2
cflag_out flag_out 0 20f

* Estimate only: .noise linearises the chain at its operating point, so the detector's mixing of RF noise is left out.
* The slicer compares out2 with its lifted reference, so the noise is taken between the two. The margin is the falling
* threshold's 31 mV above vcm_q less 8 mV of ripple and 8 mV of offset, in units of the noise.
.control
set num_threads=1
let supply = @vsupa[dc]
let worst = 0
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let level2 = $b2*supply
      let level1 = $b1*supply
      let level0 = $b0*supply
      alter vtrim2 dc = level2
      alter vtrim1 dc = level1
      alter vtrim0 dc = level0
      noise v(xtop.out2, xtop.xslicer.reference) vrf dec 20 100k 2meg
      set noiseplot = $curplot
      setplot const
      let total = {$noiseplot}.onoise_total*1e3
      echo "noise_mv_$b2$b1$b0 = $&total"
      if total > worst
        let worst = total
      end
    end
  end
end
let slicer_noise_mv = worst
let margin_sigma = 15/worst
echo "slicer_noise_mv = $&slicer_noise_mv"
echo "margin_sigma = $&margin_sigma"
.endc
.end
