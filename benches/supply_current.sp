* supply current: mean avdd current over a conversion at 0.45 V and at 1.35 V, the larger
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_stage.spice
.include $ROOT/benches/cbsc_adc.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

vin_src vin_s 0 pwl(0 0.45 {12*tclk} 0.45 {12*tclk+5n} 1.35)
rvin vin_s vin 1k

.save i(vavdd)
.tran 10n {25*tclk}
* KLU, because factoring took a quarter of the analysis with the default solver
.options klu

.control
run
let low_from = tclk
let low_to = 13 * tclk
let high_to = 25 * tclk
meas tran i_low avg i(vavdd) from=$&low_from to=$&low_to
meas tran i_high avg i(vavdd) from=$&low_to to=$&high_to
let low_ua = -1e6 * i_low
let high_ua = -1e6 * i_high
let avdd_ua = high_ua
if low_ua > high_ua
  let avdd_ua = low_ua
end
echo "avdd_low_input_ua = $&low_ua"
echo "avdd_high_input_ua = $&high_ua"
echo "avdd_ua = $&avdd_ua"
.endc
.end
