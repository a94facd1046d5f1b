* stage_lines: the stage alone, five inputs, each through a first transfer and two later ones, for the model
.param tclk={1/1.2e6}
.param ripple_amp=0 ripple_delay=0 ripple_phase=0
.csparam tclk={tclk}
.csparam half={vdd/2}
.include $ROOT/ip/cbsc_stage.spice

.include $ROOT/benches/sources.spice

* five inputs, one a four-clock slot, changed while pair A is not on vin
vin_src vin_s 0 pwl(0 0.6500
+ {3.5*tclk} 0.6500 {3.5*tclk+5n} 1.1500  {7.5*tclk} 1.1500 {7.5*tclk+5n} 0.8500
+ {11.5*tclk} 0.8500 {11.5*tclk+5n} 1.0000  {15.5*tclk} 1.0000 {15.5*tclk+5n} 0.9500)
rvin vin_s vin 1k

* phases as in the residue bench: one clock of tracking, the first transfer on A with vcm on C2,
* a later one on B and another on A
vtrack track 0 pulse(0 {vdd} {tclk} 1n 1n {tclk-50n} {4*tclk})
vsel sel_in 0 pulse(0 {vdd} {tclk} 1n 1n {tclk-50n} {4*tclk})
vxfer_a xfer_a 0 pulse(0 {vdd} {2*tclk} 1n 1n {tclk-1n} {2*tclk})
vxfer_b xfer_b 0 pulse(0 {vdd} {3*tclk} 1n 1n {tclk-1n} {4*tclk})

* Each later transfer's reference is chosen so that its residue stays inside 0.4 to 1.4 V, and so
* that both later kinds see every digit and two starting residues with vcm.
vrefp_sel refp 0 pwl(0 0
+ {7*tclk} {0} {7*tclk+1n} {vdd}  {9*tclk} {vdd} {9*tclk+1n} {0}
+ {16*tclk} {0} {16*tclk+1n} {vdd}  {17*tclk} {vdd} {17*tclk+1n} {0})
vrefn_sel refn 0 pwl(0 0
+ {3*tclk} {0} {3*tclk+1n} {vdd}  {5*tclk} {vdd} {5*tclk+1n} {0})
vstrobe strobe_in 0 0
* comparator down for the first 200 ns of each tracking clock, as in clock 0 of a conversion
vcmp_on cmp_on 0 pulse({vdd} 0 {tclk} 1n 1n 200n {4*tclk})

xst avdd 0 vin vrefp vrefn vcm vth vrp vrn ibias track xfer_a xfer_b refp refn sel_in strobe_in
+ cmp_on hi lo status cbsc_stage

.save v(vin) v(xst.xcore.b1a) v(xst.xa) v(xst.xcore.b1b) v(xst.xb) v(xst.gtop_a) v(xst.gtop_b)
.tran 10n {21*tclk}
* KLU, because factoring took a quarter of the analysis with the default solver
.options klu

.control
run
compose step_ba values 0 2 1 1 1
compose step_ab values 0 2 1 2 1
* Each residue is read just before the load pair's top plate opens, while its summing node is still
* on vcm. Later the bit comparators' strobe kicks vout, and the floating summing node keeps its charge
* but not its voltage, so a reading across C1 after that would count the kick as residue.
let k = 1
while k <= 5
  let start = tclk * (4 * k - 3)
  let sampled_at = start + tclk - 51e-9
  meas tran vin_sampled find v(vin) at=$&sampled_at
  echo "sample $&k $&vin_sampled"
  let after = start + tclk
  meas tran opens when v(xst.gtop_b)=$&half fall=1 td=$&after
  let held_at = opens - 0.5e-9
  meas tran bottom find v(xst.xcore.b1b) at=$&held_at
  meas tran top find v(xst.xb) at=$&held_at
  let held = bottom - top
  echo "held $&k $&held"
  let after = start + 2 * tclk
  meas tran opens when v(xst.gtop_a)=$&half fall=1 td=$&after
  let held_at = opens - 0.5e-9
  meas tran bottom find v(xst.xcore.b1a) at=$&held_at
  meas tran top find v(xst.xa) at=$&held_at
  let held = bottom - top
  let step = step_ba[k - 1] - 1
  echo "held_ba $&k $&held"
  echo "step_ba $&k $&step"
  let after = start + 3 * tclk
  meas tran opens when v(xst.gtop_b)=$&half fall=1 td=$&after
  let held_at = opens - 0.5e-9
  meas tran bottom find v(xst.xcore.b1b) at=$&held_at
  meas tran top find v(xst.xb) at=$&held_at
  let held = bottom - top
  let step = step_ab[k - 1] - 1
  echo "held_ab $&k $&held"
  echo "step_ab $&k $&step"
  let k = k + 1
end
.endc
.end
