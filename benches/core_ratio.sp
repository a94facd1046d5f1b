* core_ratio: C2/C1 of both pairs from the summing-node response to each bottom plate
* C1 is driven from vout through the transfer switch, C2 from vrefp through its reference switch.
* Each summing node floats, so C2/C1 is the ratio of its two responses and its own load cancels.

vsup avdd 0 {vdd}
vout_src out_s 0 dc 0.9 ac 1
rout out_s vout 100
vrefp_src refp_s 0 dc 1.4 ac 0
rrefp refp_s vrefp 100
vrefn_src vrefn 0 0.4
vcm_src vcm 0 0.9
vin_src vin 0 0.9

* transfer and vrefp switches on, every other switch off
xdut vin vout vrefp vrefn vcm xa xb vcm
+ 0 avdd 0 avdd avdd 0 0 0 avdd 0
+ 0 avdd avdd 0 0 0 avdd 0
+ avdd avdd 0 avdd 0 avdd 0
+ 0 0 avdd 0 cbsc_core

.control
ac lin 1 100k 100k
let c1_a = mag(v(xa))
let c1_b = mag(v(xb))
echo swing a c1 $&c1_a
echo swing b c1 $&c1_b
alter @vout_src[acmag] = 0
alter @vrefp_src[acmag] = 1
ac lin 1 100k 100k
let c2_a = mag(v(xa))
let c2_b = mag(v(xb))
echo swing a c2 $&c2_a
echo swing b c2 $&c2_b
.endc
.end
