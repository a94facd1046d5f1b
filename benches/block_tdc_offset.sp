* block_tdc_offset: static input offset of tdc_comparator against vth
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.include $ROOT/benches/sources.spice

* summing-node input through 2 kOhm, about a top-plate switch
vsum sum_s 0 0.903
rsum sum_s sum 2k

* bias from the stage's mirror
xbias ibias ibc ibf ibcmp avdd 0 bias_mirror
rbc ibc avdd 100k
rbf ibf 0 100k

* comparator
* The logic's gates draw no static current, so the sweep leaves them out: with their latches in it
* every point needed gmin stepping. block_tdc_delay carries the logic as the load.
xcmp sum vcm vth cmp ibcmp avdd 0 avdd 0 avdd 0 tdc_comparator

.csparam vdd={vdd}
.control
let half = vdd / 2

* rising and falling sweeps, 50 uV steps over +-15 mV
dc vsum 0.888 0.918 50u
meas dc v_up when v(cmp)=$&half rise=1
meas dc vth_up find v(vth) when v(cmp)=$&half rise=1
let up = 1e3 * (v_up - vth_up)
set up_mv = "$&up"
dc vsum 0.918 0.888 -50u
meas dc v_down when v(cmp)=$&half fall=1
meas dc vth_down find v(vth) when v(cmp)=$&half fall=1
let down = 1e3 * (v_down - vth_down)
let up = $up_mv
let offset_mv = (up + down) / 2
let offset_abs_mv = abs(offset_mv)
let hysteresis_mv = up - down
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
echo "hysteresis_mv = $&hysteresis_mv"
rusage totiter
.endc
.end
