* block_preset: width of the preset one-shot of cbsc_logic for each pair, loaded by the driver's preset path
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.include $ROOT/benches/sources.spice

* role swaps as the drivers give them: A transfers, then B
vswap_a swap_a_s 0 pwl(0 0 20n 0 21n {vdd} 600n {vdd} 601n 0)
rswap_a swap_a_s swap_a 50
vswap_b swap_b_s 0 pwl(0 0 620n 0 621n {vdd} 1200n {vdd} 1201n 0)
rswap_b swap_b_s swap_b 50
vgtop_a gtop_a_s 0 pwl(0 0 610n 0 611n {vdd})
rgtop_a gtop_a_s gtop_a 50
vgtop_b gtop_b_s 0 pwl(0 {vdd} 610n {vdd} 611n 0)
rgtop_b gtop_b_s gtop_b 50
vcmp cmp_s 0 0
rcmp cmp_s cmp 1k

xlogic cmp swap_a swap_b gtop_a gtop_b 0 0 0 0 avdd preset e1 e2 top_a top_b ptr_a strobe status awake awake_b
+ avdd 0 cbsc_logic

* copy of the driver's preset path: input inverter, output inverter and the preset switch's gate
xipren preset_n preset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiprep preset_n preset avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xopren gpreset preset_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoprep gpreset_r preset_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpre gpreset_r gpreset 0 sky130_fd_pr__res_high_po w=0.35 l=54
xcpre gpreset 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xpre 0 gpreset 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam vdd={vdd}
.save v(preset) v(swap_a) v(swap_b)
.tran 1n 1250n

.control
run
rusage totiter traniter tranpoints trantime
let half = vdd / 2
meas tran rise_a when v(preset)=$&half rise=1
meas tran fall_a when v(preset)=$&half fall=1
meas tran rise_b when v(preset)=$&half rise=2
meas tran fall_b when v(preset)=$&half fall=2
meas tran swap_a_at when v(swap_a)=$&half rise=1
let preset_width_a_ns = 1e9 * (fall_a - rise_a)
let preset_width_b_ns = 1e9 * (fall_b - rise_b)
let preset_start_ns = 1e9 * (rise_a - swap_a_at)
let preset_width_min_ns = min(preset_width_a_ns, preset_width_b_ns)
let preset_width_max_ns = max(preset_width_a_ns, preset_width_b_ns)
echo "preset_width_a_ns = $&preset_width_a_ns"
echo "preset_width_b_ns = $&preset_width_b_ns"
echo "preset_start_ns = $&preset_start_ns"
echo "preset_width_min_ns = $&preset_width_min_ns"
echo "preset_width_max_ns = $&preset_width_max_ns"
.endc
.end
