* block_bit_comparator: offsets of the two bit comparators on vout, strobed as in a transfer
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.param period=50n window=1u
.include $ROOT/benches/sources.spice

* vout ramps through 80 mV about vrn, then about vrp, 4 mV a strobe
vout_src vout_s 0 pwl(0 0.735 {window} 0.815 {window + 50n} 0.985 {2*window + 50n} 1.065)
rvout vout_s vout 1k
vin_src vin_s 0 0.9
rvin vin_s vin 1k

* bc reaches vout through the core's bit-comparator select switch, as in a transfer
xcore vin vout vrefp vrefn vcm xa xb bc
+ 0 avdd 0 avdd avdd 0 avdd avdd 0 0
+ avdd 0 0 avdd avdd 0 avdd 0
+ avdd 0 0 avdd avdd 0 0
+ 0 avdd avdd 0 cbsc_core

* the two comparators as in the stage
xhi bc vrp strobe hi avdd 0 bit_comparator
xlo vrn bc strobe lo avdd 0 bit_comparator

* strobe from the logic's output inverter, 25 ns high in every 50 ns
vstrobe strobe_s 0 pulse(0 {vdd} 40n 0.2n 0.2n 25n {period})
rstrobe strobe_s strobe 50

.csparam vdd={vdd}
.csparam window={window}
.csparam period={period}
.save v(vout) v(hi) v(lo) v(strobe)
.tran 5n {2*window + 100n}

.control
run
rusage totiter traniter tranpoints trantime
let half = vdd / 2

* the first strobe that flips each output, and vout half a step before it, the middle of the bracket
meas tran t_lo when v(lo)=$&half fall=1 from=100n
let strobe_lo = floor((t_lo - 40n) / period) * period + 40n - period / 2
meas tran v_lo find v(vout) at=$&strobe_lo
let second_window = window + 100n
meas tran t_hi when v(hi)=$&half rise=1 from=$&second_window
let strobe_hi = floor((t_hi - 40n) / period) * period + 40n - period / 2
meas tran v_hi find v(vout) at=$&strobe_hi
let offset_lo_mv = 1e3 * (v_lo - 0.775)
let offset_hi_mv = 1e3 * (v_hi - 1.025)
let offset_abs_mv = max(abs(offset_lo_mv), abs(offset_hi_mv))
echo "offset_lo_mv = $&offset_lo_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc
.end
