* block_ramps: coarse and fine ramp currents, fine slope and turn-on, bias mirror currents, on the stage's vout load
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.include $ROOT/benches/sources.spice

vin_src vin_s 0 0.9
rvin vin_s vin 1k

* pair A transferring with C2 on vcm, pair B loading vout, bit comparators on vout
* A's top plate floats during the coarse ramp, as in a transfer. It closes onto vcm again before the
* fine ramp, which stands for a summing node at its balance point at every vout: the fine slope then
* carries the nonlinear capacitance of vout alone, on about 1.35 pF rather than the 1.15 pF of a transfer.
xcore vin vout vrefp vrefn vcm xa xb bc
+ 0 avdd 0 avdd avdd 0 avdd avdd 0 0
+ avdd 0 0 avdd avdd 0 avdd 0
+ gtop_a_p 0 0 avdd avdd 0 gpreset
+ gtop_a avdd avdd 0 cbsc_core

* comparator, bit comparators and bias as in the stage
xcmp xa xb vth cmp ibcmp_load avdd 0 avdd 0 avdd 0 tdc_comparator
xhi bc vrp strobe hi avdd 0 bit_comparator
xlo vrn bc strobe lo avdd 0 bit_comparator
vstrobe strobe 0 0
xbias ibias ibc ibf ibcmp avdd 0 bias_mirror
xcoarse coarse_out e1 ibc_load avdd 0 ramp_coarse
xfine fine_out e2 ibf_load avdd 0 ramp_fine

* ammeters
vam_coarse coarse_out vout 0
vam_fine vout fine_out 0
vam_ibc ibc_load ibc 0
vam_ibf ibf ibf_load 0
vam_ibcmp ibcmp ibcmp_load 0

* the preset ends, then the coarse ramp runs to its ceiling and the fine ramp back down
vgtop gtop_s 0 pwl(0 {vdd} 5n {vdd} 6n 0 440n 0 441n {vdd})
rgtop gtop_s gtop_a 50
vgtop_p gtop_p_s 0 pwl(0 0 5n 0 6n {vdd} 440n {vdd} 441n 0)
rgtop_p gtop_p_s gtop_a_p 50
vpre pre_s 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rpre pre_s gpreset 50
ve1 e1_s 0 pwl(0 0 20n 0 21n {vdd} 420n {vdd} 421n 0)
re1 e1_s e1 50
ve2 e2_s 0 pwl(0 0 500n 0 501n {vdd})
re2 e2_s e2 50

.csparam vdd={vdd}
.save v(vout) v(e1) v(e2) i(vam_coarse) i(vam_fine) i(vam_ibc) i(vam_ibf) i(vam_ibcmp)
.tran 2n 5.6u

.control
run
rusage totiter traniter tranpoints tranaccept tranrej trantime
let half = vdd / 2

* bias mirror, idle before any ramp
meas tran ibc avg i(vam_ibc) from=12n to=18n
meas tran ibf avg i(vam_ibf) from=12n to=18n
meas tran ibcmp avg i(vam_ibcmp) from=12n to=18n
let bias_coarse_ua = 1e6 * ibc
let bias_fine_ua = 1e6 * ibf
let bias_comparator_ua = 1e6 * ibcmp
echo "bias_coarse_ua = $&bias_coarse_ua"
echo "bias_fine_ua = $&bias_fine_ua"
echo "bias_comparator_ua = $&bias_comparator_ua"

* coarse ramp
meas tran t_e1 when v(e1)=$&half rise=1
meas tran t_04 when v(vout)=0.4 rise=1
meas tran t_09 when v(vout)=0.9 rise=1
meas tran t_145 when v(vout)=1.45 rise=1
meas tran ic_04 find i(vam_coarse) at=$&t_04
meas tran ic_09 find i(vam_coarse) at=$&t_09
meas tran ic_145 find i(vam_coarse) at=$&t_145
meas tran ic_max max i(vam_coarse) from=$&t_04 to=$&t_145
meas tran ic_min min i(vam_coarse) from=$&t_04 to=$&t_145
meas tran ic_peak max i(vam_coarse) from=$&t_e1 to=$&t_145
meas tran ceiling max v(vout) from=400n to=420n
let target = 0.95 * ic_09
meas tran t_on when i(vam_coarse)=$&target rise=1
let coarse_current_ua = 1e6 * ic_09
let coarse_current_04_ua = 1e6 * ic_04
let coarse_current_145_ua = 1e6 * ic_145
let coarse_current_min_ua = 1e6 * ic_min
let coarse_current_max_ua = 1e6 * ic_max
let coarse_peak_ua = 1e6 * ic_peak
let coarse_turn_on_ns = 1e9 * (t_on - t_e1)
let coarse_rise_ns = 1e9 * (t_145 - t_e1)
let coarse_ceiling_v = ceiling
echo "coarse_current_ua = $&coarse_current_ua"
echo "coarse_current_04_ua = $&coarse_current_04_ua"
echo "coarse_current_145_ua = $&coarse_current_145_ua"
echo "coarse_current_min_ua = $&coarse_current_min_ua"
echo "coarse_current_max_ua = $&coarse_current_max_ua"
echo "coarse_peak_ua = $&coarse_peak_ua"
echo "coarse_turn_on_ns = $&coarse_turn_on_ns"
echo "coarse_rise_ns = $&coarse_rise_ns"
echo "coarse_ceiling_v = $&coarse_ceiling_v"

* fine ramp: slope over each 0.1 V step from 1.4 V down to 0.4 V
meas tran t_e2 when v(e2)=$&half rise=1
let crossings = vector(11)
let k = 0
while k < 11
  let level = 1.4 - 0.1 * k
  meas tran t_level when v(vout)=$&level fall=1
  let crossings[k] = t_level
  let k = k + 1
end
let slopes = vector(10)
let currents = vector(10)
let k = 0
while k < 10
  let slopes[k] = 0.1 / (crossings[k+1] - crossings[k]) * 1e-6
  let at_level = (crossings[k+1] + crossings[k]) / 2
  meas tran i_level find i(vam_fine) at=$&at_level
  let level = 1.35 - 0.1 * k
  let slope_k = slopes[k]
  let current_k = 1e6 * i_level
  let currents[k] = current_k
  echo "fine step at $&level V: $&slope_k V/us, $&current_k uA"
  let k = k + 1
end
let fine_slope_v_per_us = 1.0 / (crossings[10] - crossings[0]) * 1e-6
let fine_slope_min = vecmin(slopes)
let fine_slope_max = vecmax(slopes)
let fine_slope_variation_pct = 100 * (fine_slope_max - fine_slope_min) / fine_slope_v_per_us
let t_09f = crossings[5]
meas tran if_09 find i(vam_fine) at=$&t_09f
* The turn-on target is the current at 1.3 V, because vout can start just above 1.4 V (fs_hot),
* while the fine source is still turning on.
let t_13 = crossings[1]
meas tran if_13 find i(vam_fine) at=$&t_13
let fine_target = 0.98 * if_13
meas tran t_fon when i(vam_fine)=$&fine_target rise=1 from=$&t_e2
let fine_current_ua = 1e6 * if_09
let fine_turn_on_ns = 1e9 * (t_fon - t_e2)
echo "fine_slope_v_per_us = $&fine_slope_v_per_us"
echo "fine_slope_min_v_per_us = $&fine_slope_min"
echo "fine_slope_max_v_per_us = $&fine_slope_max"
echo "fine_slope_variation_pct = $&fine_slope_variation_pct"
let fine_current_min = vecmin(currents)
let fine_current_max = vecmax(currents)
let fine_current_variation_pct = 200 * (fine_current_max - fine_current_min) / (fine_current_max + fine_current_min)
echo "fine_current_ua = $&fine_current_ua"
echo "fine_current_min_ua = $&fine_current_min"
echo "fine_current_max_ua = $&fine_current_max"
echo "fine_current_variation_pct = $&fine_current_variation_pct"
echo "fine_turn_on_ns = $&fine_turn_on_ns"
.endc
.end
