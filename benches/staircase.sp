* staircase: eight DC inputs, one conversion each, back to back
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_adc.spice
.include $ROOT/benches/sources.spice
.include $ROOT/benches/fixture.spice

* interleaved order, so every conversion after the first follows a distant input
vin_src vin_s 0 pwl(0 0.4625
+ {12*tclk} 0.4625 {12*tclk+5n} 1.3375  {24*tclk} 1.3375 {24*tclk+5n} 0.5875
+ {36*tclk} 0.5875 {36*tclk+5n} 1.2125  {48*tclk} 1.2125 {48*tclk+5n} 0.7125
+ {60*tclk} 0.7125 {60*tclk+5n} 1.0875  {72*tclk} 1.0875 {72*tclk+5n} 0.8375
+ {84*tclk} 0.8375 {84*tclk+5n} 0.9625)
rvin vin_s vin 1k

.save v(vin)
.tran 10n {97*tclk+50n}

.control
run
let k = 1
while k <= 8
  let sampled_at = tclk * (12 * (k - 1) + 3) - 1e-9
  meas tran vin_sampled find v(vin) at=$&sampled_at
  echo "sample $&k $&vin_sampled"
  let k = k + 1
end
.endc
.end
