* block_tdc_delay: tdc_comparator delay at the coarse and fine slopes, driven through pair A's capacitors, loaded by cbsc_logic
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.param coarse_slope=10e6 fine_slope=0.43e6
.include $ROOT/benches/sources.spice

* vout from the bench: held at 0.9 V while A samples, a 40 ns preset to ground, the coarse slope to
* 1.0 V, about 80 mV past the crossing as in a transfer, then the fine slope down to 0.8 V
.param t_coarse=60n t_top={t_coarse + 1.0/coarse_slope} t_fine={t_top + 40n}
vout_src vout_s 0 pwl(0 0.9 10n 0.9 15n 0 {t_coarse} 0 {t_top} 1.0 {t_fine} 1.0 {t_fine + 0.2/fine_slope} 0.8)
rvout vout_s vout 1k
vin_src vin_s 0 0.9
rvin vin_s vin 1k

* pair A transferring with C2 on vcm, pair B loading vout, the comparator on A's summing node
xcore vin vout vrefp vrefn vcm xa xb bc
+ 0 avdd 0 avdd avdd 0 avdd avdd 0 0
+ avdd 0 0 avdd avdd 0 avdd 0
+ gtop_a_p 0 0 avdd avdd 0 0
+ gtop_a avdd avdd 0 cbsc_core
vgtop gtop_s 0 pwl(0 {vdd} 5n {vdd} 6n 0)
rgtop gtop_s gtop_a 50
vgtop_p gtop_p_s 0 pwl(0 0 5n 0 6n {vdd})
rgtop_p gtop_p_s gtop_a_p 50

* comparator, bias and the logic running A's transfer
xbias ibias ibc ibf ibcmp avdd 0 bias_mirror
rbc ibc avdd 100k
rbf ibf 0 100k
xcmp xa xb vth cmp ibcmp avdd 0 avdd 0 avdd 0 tdc_comparator
xlogic cmp swap_a 0 gtop_a avdd avdd 0 0 0 avdd preset e1 e2 top_a top_b ptr_a strobe status awake awake_b avdd 0
+ cbsc_logic
vswap swap_s 0 pwl(0 0 10n 0 11n {vdd})
rswap swap_s swap_a 50

* summing node against the threshold, for measurement only
bover over 0 v = v(xa) - v(vth)

.csparam vdd={vdd}
.csparam t_top={t_top}
.csparam t_coarse={t_coarse}
.save v(xa) v(vth) v(cmp) v(over) v(vout)
.tran 1n {t_fine + 0.2/fine_slope + 20n}

.control
run
rusage totiter traniter tranpoints trantime
let half = vdd / 2
* Charge injection when A's top plate opens can lift the summing node past vth before the preset, so
* the coarse crossing is searched from the start of the coarse slope.
meas tran t_cross_up when v(over)=0 rise=1 from=$&t_coarse
meas tran t_cmp_up when v(cmp)=$&half rise=1 from=$&t_coarse
meas tran t_cross_down when v(over)=0 fall=1 from=$&t_top
meas tran t_cmp_down when v(cmp)=$&half fall=1 from=$&t_top
meas tran t_up_a when v(over)=-2m rise=1 from=$&t_coarse
meas tran t_up_b when v(over)=2m rise=1 from=$&t_coarse
meas tran t_down_a when v(over)=2m fall=1 from=$&t_top
meas tran t_down_b when v(over)=-2m fall=1 from=$&t_top
meas tran vout_up find v(vout) at=$&t_cross_up
meas tran vout_down find v(vout) at=$&t_cross_down
let coarse_delay_ns = 1e9 * (t_cmp_up - t_cross_up)
let fine_delay_ns = 1e9 * (t_cmp_down - t_cross_down)
let coarse_summing_slope_v_per_us = 4e-3 / (t_up_b - t_up_a) * 1e-6
let fine_summing_slope_v_per_us = 4e-3 / (t_down_b - t_down_a) * 1e-6
let coarse_crossing_vout_v = vout_up
let fine_crossing_vout_v = vout_down
echo "coarse_delay_ns = $&coarse_delay_ns"
echo "fine_delay_ns = $&fine_delay_ns"
echo "coarse_summing_slope_v_per_us = $&coarse_summing_slope_v_per_us"
echo "fine_summing_slope_v_per_us = $&fine_summing_slope_v_per_us"
echo "coarse_crossing_vout_v = $&coarse_crossing_vout_v"
echo "fine_crossing_vout_v = $&fine_crossing_vout_v"
.endc
.end
