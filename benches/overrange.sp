* over-range: inputs just outside and at the ends of full scale, back to back
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_stage.spice
.include $ROOT/benches/cbsc_adc.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

vin_src vin_s 0 pwl(0 0.390 {12*tclk} 0.390 {12*tclk+5n} 1.410 {24*tclk} 1.410 {24*tclk+5n} 0.400
+ {36*tclk} 0.400 {36*tclk+5n} 1.400)
rvin vin_s vin 1k

.save v(vin) v(clk) v(vth) v(xadc.xstage.grefn_a) v(xadc.xstage.gvcm_a) v(xadc.xstage.grefp_a_p)
+ v(xadc.xstage.grefn_b) v(xadc.xstage.gvcm_b) v(xadc.xstage.grefp_b_p) v(xadc.xstage.xlogic.s)
+ v(xadc.xstage.preset) v(xadc.status) v(xadc.xstage.cmp) v(xadc.xstage.strobe)
+ v(xadc.xstage.swap_a) v(xadc.xstage.swap_b) v(xadc.xstage.xa) v(xadc.xstage.xb)
+ v(xadc.xstage.gtop_a) v(xadc.xstage.gtop_b)
.tran 10n {49*tclk+50n}
* KLU, because factoring took a quarter of the analysis with the default solver
.options klu

.control
run
let k = 1
while k <= 4
  let sampled_at = tclk * (12 * (k - 1) + 3) - 1e-9
  meas tran vin_sampled find v(vin) at=$&sampled_at
  echo "sample $&k $&vin_sampled"
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vth) v(xadc.xstage.grefn_a) v(xadc.xstage.gvcm_a) v(xadc.xstage.grefp_a_p)
+ v(xadc.xstage.grefn_b) v(xadc.xstage.gvcm_b) v(xadc.xstage.grefp_b_p) v(xadc.xstage.xlogic.s)
+ v(xadc.xstage.preset) v(xadc.status) v(xadc.xstage.cmp) v(xadc.xstage.strobe)
+ v(xadc.xstage.swap_a) v(xadc.xstage.swap_b) v(xadc.xstage.xa) v(xadc.xstage.xb)
+ v(xadc.xstage.gtop_a) v(xadc.xstage.gtop_b)
.endc
.end
