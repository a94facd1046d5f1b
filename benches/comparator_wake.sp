* comparator_wake: the stage from power-up with the comparator's bias nodes at 0 V, a first transfer on A, then a transfer on B after the comparator has slept from the strobe to the swap
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.csparam half={vdd/2}
.include $ROOT/ip/cbsc_stage.spice

.include $ROOT/benches/sources.spice

vin_src vin_s 0 0.7198
rvin vin_s vin 1k

* A tracks from power-up for two clocks less 50 ns, as from reset release to the first sample, then
* transfers with vcm on C2; B transfers next with vrefn
vtrack track 0 pwl(0 {vdd} {2*tclk-50n} {vdd} {2*tclk-49n} 0)
vsel sel_in 0 pwl(0 {vdd} {2*tclk-50n} {vdd} {2*tclk-49n} 0)
vxfer_a xfer_a 0 pwl(0 0 {2*tclk} 0 {2*tclk+1n} {vdd} {3*tclk} {vdd} {3*tclk+1n} 0)
vxfer_b xfer_b 0 pwl(0 0 {3*tclk} 0 {3*tclk+1n} {vdd})
vrefp_sel refp 0 0
vrefn_sel refn 0 pwl(0 0 {3*tclk} 0 {3*tclk+1n} {vdd})
vstrobe strobe_in 0 0
vcmp_on cmp_on 0 {vdd}

xst avdd 0 vin vrefp vrefn vcm vth vrp vrn ibias track xfer_a xfer_b refp refn sel_in strobe_in
+ cmp_on hi lo status cbsc_stage

* held nodes of the comparator's reference legs start empty
.ic v(xst.ibcmp)=0 v(xst.xcmp.pbias)=0 v(xst.xcmp.pbleed)=0

bover_a over_a 0 v = v(xst.xa) - v(vth)
bover_b over_b 0 v = v(xst.xb) - v(vth)
.save v(over_a) v(over_b) v(xst.cmp) v(xst.preset) v(xst.awake) v(xst.swap_b) v(xst.xlogic.c1)
+ v(xst.xlogic.low_q)
.tran 10n {4*tclk}
.options klu

.control
run
rusage totiter traniter tranpoints trantime
let first = 2 * tclk
let second = 3 * tclk

* first transfer, from power-up
meas tran first_preset_end when v(xst.preset)=$&half fall=1 from=$&first
meas tran first_up when v(over_a)=0 rise=1 from=first_preset_end
meas tran first_cmp_up when v(xst.cmp)=$&half rise=1 from=first_preset_end
meas tran first_down when v(over_a)=0 fall=1 from=first_up
meas tran first_cmp_down when v(xst.cmp)=$&half fall=1 from=first_up
let first_coarse_delay_ns = 1e9 * (first_cmp_up - first_up)
let first_fine_delay_ns = 1e9 * (first_cmp_down - first_down)

* second transfer, woken at the swap
meas tran sleep_start when v(xst.awake)=$&half fall=1 from=$&first
meas tran wake when v(xst.awake)=$&half rise=1 from=sleep_start
meas tran preset_start when v(xst.preset)=$&half rise=1 from=$&second
meas tran preset_end when v(xst.preset)=$&half fall=1 from=$&second
meas tran cmp_at_end find v(xst.cmp) at=preset_end
meas tran crossing_latch_peak max v(xst.xlogic.c1) from=wake to=preset_end
meas tran low_q_at_end find v(xst.xlogic.low_q) at=preset_end
meas tran wake_up when v(over_b)=0 rise=1 from=preset_end
meas tran wake_cmp_up when v(xst.cmp)=$&half rise=1 from=preset_end
meas tran wake_down when v(over_b)=0 fall=1 from=wake_up
meas tran wake_cmp_down when v(xst.cmp)=$&half fall=1 from=wake_up
let wake_coarse_delay_ns = 1e9 * (wake_cmp_up - wake_up)
let wake_fine_delay_ns = 1e9 * (wake_cmp_down - wake_down)
let slept_ns = 1e9 * (wake - sleep_start)
let wake_to_preset_end_ns = 1e9 * (preset_end - wake)
let preset_ns = 1e9 * (preset_end - preset_start)
* The comparator may read the new pair's held residue as crossed until the preset pulls vout down.
* That is harmless while the run has not started, so only the output at the preset end counts, with
* the two latches that the run enables.
let false_crossings = 0
if cmp_at_end > half
  let false_crossings = false_crossings + 1
end
if crossing_latch_peak > half
  let false_crossings = false_crossings + 1
end
if low_q_at_end > half
  let false_crossings = false_crossings + 1
end
echo "first_coarse_delay_ns = $&first_coarse_delay_ns"
echo "first_fine_delay_ns = $&first_fine_delay_ns"
echo "slept_ns = $&slept_ns"
echo "preset_ns = $&preset_ns"
echo "wake_to_preset_end_ns = $&wake_to_preset_end_ns"
echo "false_crossings = $&false_crossings"
echo "wake_coarse_delay_ns = $&wake_coarse_delay_ns"
echo "wake_fine_delay_ns = $&wake_fine_delay_ns"
.endc
.end
