* transfer timing: one conversion near each end of the range, every transfer timed
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_adc.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

vin_src vin_s 0 pwl(0 1.3375 {12*tclk} 1.3375 {12*tclk+5n} 0.4625)
rvin vin_s vin 1k

* C2 reference switch closed, whichever reference it is (measurement only)
bref_a ref_on_a 0 v = max(max(v(xadc.xstage.grefn_a), v(xadc.xstage.gvcm_a)), {vdd} - v(xadc.xstage.grefp_a_p))
bref_b ref_on_b 0 v = max(max(v(xadc.xstage.grefn_b), v(xadc.xstage.gvcm_b)), {vdd} - v(xadc.xstage.grefp_b_p))

.save v(vin) v(clk) v(vth) v(ref_on_a) v(ref_on_b) v(xadc.xstage.xlogic.s) v(xadc.xstage.preset) v(xadc.status)
+ v(xadc.xstage.cmp) v(xadc.xstage.strobe) v(xadc.xstage.xc) v(xadc.xstage.swap_a) v(xadc.xstage.swap_b) v(xadc.xstage.xcore.xa) v(xadc.xstage.xcore.xb)
+ v(xadc.xstage.gtop_a) v(xadc.xstage.gtop_b)
.tran 10n {25*tclk+50n}

.control
run
let k = 1
while k <= 2
  let sampled_at = tclk * (12 * (k - 1) + 3) - 1e-9
  meas tran vin_sampled find v(vin) at=$&sampled_at
  echo "sample $&k $&vin_sampled"
  let k = k + 1
end
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(clk) v(vth) v(ref_on_a) v(ref_on_b) v(xadc.xstage.xlogic.s) v(xadc.xstage.preset) v(xadc.status)
+ v(xadc.xstage.cmp) v(xadc.xstage.strobe) v(xadc.xstage.xc) v(xadc.xstage.swap_a) v(xadc.xstage.swap_b) v(xadc.xstage.xcore.xa) v(xadc.xstage.xcore.xb)
+ v(xadc.xstage.gtop_a) v(xadc.xstage.gtop_b)
.endc
.end
