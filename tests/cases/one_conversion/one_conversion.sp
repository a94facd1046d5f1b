* one conversion of 0.7198 V from reset, for the CPU time and time points of a conversion
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_stage.spice
.include $ROOT/benches/cbsc_adc.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

vin_src vin_s 0 0.7198
rvin vin_s vin 1k

.save v(vin)
.tran 10n {13*tclk+20n}
.options klu

.control
run
rusage all
.endc
.end
