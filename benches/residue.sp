* residue: the stage alone, 21 inputs through one transfer with the middle digit
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.include $ROOT/ip/cbsc_adc.spice

.include $ROOT/benches/sources.spice

* 0.65 to 1.15 V in 25 mV steps, one step a two-clock slot, changed while pair A is not on vin
vin_src vin_s 0 pwl(0 0.65
+ {2.5*tclk} 0.650 {2.5*tclk+5n} 0.675  {4.5*tclk} 0.675 {4.5*tclk+5n} 0.700  {6.5*tclk} 0.700 {6.5*tclk+5n} 0.725
+ {8.5*tclk} 0.725 {8.5*tclk+5n} 0.750  {10.5*tclk} 0.750 {10.5*tclk+5n} 0.775  {12.5*tclk} 0.775 {12.5*tclk+5n} 0.800
+ {14.5*tclk} 0.800 {14.5*tclk+5n} 0.825  {16.5*tclk} 0.825 {16.5*tclk+5n} 0.850  {18.5*tclk} 0.850 {18.5*tclk+5n} 0.875
+ {20.5*tclk} 0.875 {20.5*tclk+5n} 0.900  {22.5*tclk} 0.900 {22.5*tclk+5n} 0.925  {24.5*tclk} 0.925 {24.5*tclk+5n} 0.950
+ {26.5*tclk} 0.950 {26.5*tclk+5n} 0.975  {28.5*tclk} 0.975 {28.5*tclk+5n} 1.000  {30.5*tclk} 1.000 {30.5*tclk+5n} 1.025
+ {32.5*tclk} 1.025 {32.5*tclk+5n} 1.050  {34.5*tclk} 1.050 {34.5*tclk+5n} 1.075  {36.5*tclk} 1.075 {36.5*tclk+5n} 1.100
+ {38.5*tclk} 1.100 {38.5*tclk+5n} 1.125  {40.5*tclk} 1.125 {40.5*tclk+5n} 1.150)
rvin vin_s vin 1k

* phases as the controller's bridges give them: one clock of tracking, then one transfer on A with vcm
* on C2. The digit is fixed, so the idle clock of the first decision shrinks to 50 ns, which still
* opens the top plate long before the bottom plates leave vin.
vtrack track 0 pulse(0 {vdd} {tclk} 1n 1n {tclk-50n} {2*tclk})
vsel sel_in 0 pulse(0 {vdd} {tclk} 1n 1n {tclk-50n} {2*tclk})
vxfer_a xfer_a 0 pulse(0 {vdd} {2*tclk} 1n 1n {tclk-1n} {2*tclk})
vxfer_b xfer_b 0 0
vrefp_sel refp 0 0
vrefn_sel refn 0 0
vstrobe strobe_in 0 0

xst avdd 0 vin vrefp vrefn vcm vth vrp vrn ibias track xfer_a xfer_b refp refn sel_in strobe_in
+ hi lo status cbsc_stage

.save v(vin) v(xst.xcore.b1b) v(xst.xcore.b2b) v(xst.xcore.xb)
.tran 10n {43*tclk}

.control
run
let k = 1
while k <= 21
  let sampled_at = tclk * (2 * k) - 51e-9
  let held_at = tclk * (2 * k + 1) - 20e-9
  meas tran vin_sampled find v(vin) at=$&sampled_at
  meas tran bottom find v(xst.xcore.b1b) at=$&held_at
  meas tran top find v(xst.xcore.xb) at=$&held_at
  let held = bottom - top
  echo "sample $&k $&vin_sampled"
  echo "held $&k $&held"
  let k = k + 1
end
.endc
.end
