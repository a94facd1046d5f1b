* convert: one conversion of vin_level from reset, for make convert
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_stage.spice
.include $ROOT/benches/cbsc_adc.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* vin_level comes from signoff sim's --at
vin_src vin_s 0 {vin_level}
rvin vin_s vin 1k

.save v(vin) v(clk)
.tran 10n {13*tclk+50n}
* KLU, because factoring took a quarter of the analysis with the default solver
.options klu

.control
run
let sampled_at = 3 * tclk - 1e-9
meas tran vin_sampled find v(vin) at=$&sampled_at
echo "sample 1 $&vin_sampled"
.endc
.end
