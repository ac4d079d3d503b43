Pocwake detector alone, tone at rep_out - det_out at every trim code
* The LNA is replaced by its 1 kohm output impedance and 32 mV of carrier (the signal budget's typical lna_out),
* and gain1 by its two 4 pF input capacitors.
.param emf=32m fc=403e6 fm=700e3

* Supply, bias line and controls
vsupa vdda 0 {vdd}
iref ibias_det 0 5u
vrf_en rf_en 0 {vdd}
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Carrier with 50% modulation from 1 kohm, and the replica's quiet source
vbias lna_dc 0 0.9
brf lna_src lna_dc v = {emf}*(1 + 0.5*sin(2*pi*{fm}*time))*sin(2*pi*{fc}*time)
rlna lna_src lna_out 1k
rref lna_dc lna_ref 1k

xdet lna_out lna_ref det_out rep_out trim2 trim1 trim0 ibias_det rf_en vdda 0 detector
xload_det det_out 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6
xload_rep rep_out 0 sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* Step through the codes, two tone periods after 0.7 us each
.control
set num_threads=1
save det_out rep_out
let least = 1
let code = 0
while code < 8
  let bit2 = floor(code/4)
  let bit1 = floor(code/2) - 2*bit2
  let bit0 = code - 2*floor(code/2)
  let level2 = bit2*@vsupa[dc]
  let level1 = bit1*@vsupa[dc]
  let level0 = bit0*@vsupa[dc]
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  tran 82.7p 3.5571u 0 82.7p
  let pair = v(rep_out) - v(det_out)
  meas tran pair_mean avg pair from=0.7u to=3.5571u
  let pair_sin = (pair - pair_mean)*sin(2*pi*700e3*time)
  let pair_cos = (pair - pair_mean)*cos(2*pi*700e3*time)
  meas tran sin_part integ pair_sin from=0.7u to=3.5571u
  meas tran cos_part integ pair_cos from=0.7u to=3.5571u
  let tone_mv = 2e3*sqrt(sin_part^2 + cos_part^2)/2.8571e-6
  echo "code $&code tone $&tone_mv mV"
  if tone_mv < least*1e3
    let least = tone_mv/1e3
  end
  destroy all
  let code = code + 1
end
let least_mv = least*1e3
echo "block_tone_mv = $&least_mv"
.endc
.end
