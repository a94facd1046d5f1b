* core_ron: on-resistance of each switch path from 0.4 V to 1.4 V
* Each copy of the core closes two switches in series between a swept node and one 10 mV below it,
* and the plate between them is probed to split the drop. A top-plate switch runs alone from vcm to
* its summing node. Unused ports sit on the swept node, so no other switch carries current.

vsup avdd 0 {vdd}
vsweep hi 0 0.9

* a core with the named switches closed (n gates at vdd, p gates at 0)
.subckt switch_set vin vout vrefp vrefn vcm xa xb bc avdd
+ vin_a=0 load_a=0 xfer_a=0 refp_a=0 vcm_a=0 refn_a=0
+ load_b=0 refp_b=0 vcm_b=0 refn_b=0 top_a=0 top_b=0 bit_vin=0 bit_vout=0
vg01 gvin_a 0 {vin_a*vdd}
vg02 gvin_a_p 0 {(1-vin_a)*vdd}
vg03 gload_a 0 {load_a*vdd}
vg04 gload_a_p 0 {(1-load_a)*vdd}
vg05 gxfer_a 0 {xfer_a*vdd}
vg06 gxfer_a_p 0 {(1-xfer_a)*vdd}
vg07 grefp_a_p 0 {(1-refp_a)*vdd}
vg08 gvcm_a 0 {vcm_a*vdd}
vg09 gvcm_a_p 0 {(1-vcm_a)*vdd}
vg10 grefn_a 0 {refn_a*vdd}
vg11 gload_b 0 {load_b*vdd}
vg12 gload_b_p 0 {(1-load_b)*vdd}
vg13 grefp_b_p 0 {(1-refp_b)*vdd}
vg14 gvcm_b 0 {vcm_b*vdd}
vg15 gvcm_b_p 0 {(1-vcm_b)*vdd}
vg16 grefn_b 0 {refn_b*vdd}
vg17 gtop_a 0 {top_a*vdd}
vg18 gtop_a_p 0 {(1-top_a)*vdd}
vg19 gtop_b 0 {top_b*vdd}
vg20 gtop_b_p 0 {(1-top_b)*vdd}
vg25 gbit_vin 0 {bit_vin*vdd}
vg26 gbit_vin_p 0 {(1-bit_vin)*vdd}
vg27 gbit_vout 0 {bit_vout*vdd}
vg28 gbit_vout_p 0 {(1-bit_vout)*vdd}
vg29 gxfer_b 0 0
vg30 gxfer_b_p 0 {vdd}
vg31 gpreset 0 0
xcore vin vout vrefp vrefn vcm xa xb bc
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ gtop_a gtop_b avdd 0 cbsc_core
.ends switch_set

* ports: vin vout vrefp vrefn vcm xa xb bc
x1 hi hi low1 hi hi hi hi hi avdd switch_set load_a=1 refp_a=1
x2 hi hi hi low2 hi hi hi hi avdd switch_set load_a=1 refn_a=1
x3 hi hi hi hi low3 hi hi hi avdd switch_set load_a=1 vcm_a=1
x4 low4 hi hi hi hi hi hi hi avdd switch_set xfer_a=1 vin_a=1
x5 hi hi hi hi hi low5 hi hi avdd switch_set top_a=1
x6 hi low6 hi hi hi hi hi bc6 avdd switch_set bit_vin=1 bit_vout=1
x7 hi hi low7 hi hi hi hi hi avdd switch_set load_b=1 refp_b=1
x8 hi hi hi low8 hi hi hi hi avdd switch_set load_b=1 refn_b=1
x9 hi hi hi hi low9 hi hi hi avdd switch_set load_b=1 vcm_b=1
x10 hi hi hi hi hi hi low10 hi avdd switch_set top_b=1
vd1 hi low1 0.01
vd2 hi low2 0.01
vd3 hi low3 0.01
vd4 hi low4 0.01
vd5 hi low5 0.01
vd6 hi low6 0.01
vd7 hi low7 0.01
vd8 hi low8 0.01
vd9 hi low9 0.01
vd10 hi low10 0.01

.control
dc vsweep 0.4 1.4 0.05

* first switch from hi to the probed plate, second from the plate to the lower node
let r_load_a = (v(hi) - v(x1.xcore.b2a)) / abs(i(vd1))
let r_refp_a = (v(x1.xcore.b2a) - v(low1)) / abs(i(vd1))
let r_refn_a = (v(x2.xcore.b2a) - v(low2)) / abs(i(vd2))
let r_vcm_a = (v(x3.xcore.b2a) - v(low3)) / abs(i(vd3))
let r_xfer_a = (v(hi) - v(x4.xcore.b1a)) / abs(i(vd4))
let r_vin_a = (v(x4.xcore.b1a) - v(low4)) / abs(i(vd4))
let r_top_a = (v(hi) - v(low5)) / abs(i(vd5))
let r_bit_vin = (v(hi) - v(bc6)) / abs(i(vd6))
let r_bit_vout = (v(bc6) - v(low6)) / abs(i(vd6))
let r_load_b = (v(hi) - v(x7.xcore.b2b)) / abs(i(vd7))
let r_refp_b = (v(x7.xcore.b2b) - v(low7)) / abs(i(vd7))
let r_refn_b = (v(x8.xcore.b2b) - v(low8)) / abs(i(vd8))
let r_vcm_b = (v(x9.xcore.b2b) - v(low9)) / abs(i(vd9))
let r_top_b = (v(hi) - v(low10)) / abs(i(vd10))

let n = length(v(hi))
let k = 0
while k < n
  let level = v(hi)[k]
  foreach path load_a refp_a refn_a vcm_a xfer_a vin_a top_a bit_vin bit_vout load_b refp_b refn_b vcm_b top_b
    let curve = r_$path
    let ohms = curve[k]
    echo ron $path $&level $&ohms
  end
  let k = k + 1
end
.endc
.end
