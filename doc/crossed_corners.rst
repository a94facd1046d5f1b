Crossed corners
===============

Written by ``make crossed`` from a run of the block benches at the corners of corners/crossed.toml, on the
schematics. Each row's status is signoff's, with its worst corner; "no value" marks a run or a
measure that gave no number.

Corners
-------

============== ======= ========== =============== =======
Corner         Process Supply (V) Temperature (C) R and C
============== ======= ========== =============== =======
ss_cold_low_rc ss      1.62       0               low
ff_hot_low_vdd ff      1.62       85              low
ff_cold        ff      1.98       0               low
sf_cold        sf      1.62       0               typical
sf_hot         sf      1.62       85              typical
fs_cold        fs      1.62       0               typical
fs_hot         fs      1.62       85              typical
ff_hot_high_rc ff      1.98       85              high
============== ======= ========== =============== =======

Rows
----

====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ==============
Row                    Limit              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc Status                  Worst at
====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ==============
coarse_ceiling         at least 1.45 V    1.62           1.607          1.98    1.62    1.62   1.619   1.595  1.963          met on the schematic    fs_hot
coarse_turn_on         at most 10 ns      1.648          1.39           0.871   0.936   1.336  3.007   1.65   0.8929         met on the schematic    fs_cold
coarse_rise            at most 150 ns     149.9          138.6          133     177.7   156.8  159.3   152    155.3          missed on the schematic sf_cold
fine_current_variation at most 3 %        2.033          2.205          1.384   2.555   2.334  2.556   2.61   1.732          met on the schematic    fs_hot
coarse_delay           at most 10 ns      7.892          7.382          6.728   6.752   7.351  7.652   8.177  7.352          met on the schematic    fs_hot
fine_delay             at most 50 ns      12.56          12.75          12.01   11.14   12.22  12.93   13.57  13.27          met on the schematic    fs_hot
tdc_offset             at most 3 mV       0.025          0.025          0.025   0.025   0.025  0.025   0.125  0.025          met on the schematic    fs_hot
bit_offset             at most 40 mV      8.552          4.556          1.445   12.55   6.548  4.548   2.553  1.456          met on the schematic    sf_cold
preset_width_low       at least 20 ns     52.11          46.66          28.04   44.42   55.36  42.28   51.45  37.07          met on the schematic    ff_cold
preset_width_high      at most 80 ns      52.18          46.69          28.05   44.52   55.44  42.3    51.49  37.09          met on the schematic    sf_hot
comparator_noise       at most 150 uV rms 303.2          145.4          197.5   247.1   264.2  198.2   143.3  140.3          missed on the schematic ss_cold_low_rc
====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ==============

block_ramps
-----------

========================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure                     ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
========================== ============== ============== ======= ======= ====== ======= ====== ==============
bias_coarse_ua             1.14           1.219          1.218   1.057   1.192  1.186   1.221  1.247
bias_fine_ua               0.4897         0.502          0.5106  0.4915  0.5006 0.4914  0.5004 0.5159
bias_comparator_ua         1.974          2.017          2.05    1.977   2.011  1.981   2.014  2.07
coarse_current_ua          10.7           11.78          11.91   10.06   11.57  11.45   12.05  12.95
coarse_current_04_ua       11.03          12.3           12.25   10.35   11.95  11.85   12.65  13.36
coarse_current_145_ua      10.16          10.76          11.47   9.568   10.75  10.72   10.94  12.26
coarse_current_min_ua      10.21          10.85          11.48   9.579   10.84  10.75   11.03  12.26
coarse_current_max_ua      11.02          12.3           12.24   10.35   11.94  11.83   12.64  13.35
coarse_peak_ua             15.19          14.33          17.85   16.05   15.95  13.1    13.81  17.09
coarse_turn_on_ns          1.648          1.39           0.871   0.936   1.336  3.007   1.65   0.8929
coarse_rise_ns             149.9          138.6          133     177.7   156.8  159.3   152    155.3
coarse_ceiling_v           1.62           1.607          1.98    1.62    1.62   1.619   1.595  1.963
fine_slope_v_per_us        0.3873         0.3901         0.4031  0.3486  0.3508 0.3413  0.3409 0.3203
fine_slope_min_v_per_us    0.3783         0.3862         0.3961  0.3404  0.3446 0.337   0.3362 0.3179
fine_slope_max_v_per_us    0.4018         0.3989         0.4236  0.3594  0.364  0.3522  0.3549 0.3287
fine_slope_variation_pct   6.077          3.24           6.835   5.468   5.527  4.454   5.487  3.369
fine_current_ua            0.4908         0.504          0.5116  0.4935  0.5029 0.493   0.5026 0.5176
fine_current_min_ua        0.4876         0.5004         0.5086  0.49    0.4992 0.4894  0.4987 0.5144
fine_current_max_ua        0.4976         0.5116         0.5157  0.5027  0.511  0.5021  0.5119 0.5233
fine_current_variation_pct 2.033          2.205          1.384   2.555   2.334  2.556   2.61   1.732
fine_turn_on_ns            1.045          0.6328         0.4842  0.6293  0.5917 1.359   0.9257 0.4616
========================== ============== ============== ======= ======= ====== ======= ====== ==============

block_tdc_offset
----------------

============= ============== ============== ========== ========== ========== ========== ========== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold    sf_cold    sf_hot     fs_cold    fs_hot     ff_hot_high_rc
============= ============== ============== ========== ========== ========== ========== ========== ==============
offset_mv     -0.025         -0.025         -0.025     -0.025     -0.025     -0.025     -0.125     -0.025
offset_abs_mv 0.025          0.025          0.025      0.025      0.025      0.025      0.125      0.025
hysteresis_mv -5.827e-14     -5.827e-14     -5.827e-14 -5.827e-14 -5.827e-14 -5.827e-14 -6.928e-14 -5.827e-14
============= ============== ============== ========== ========== ========== ========== ========== ==============

block_tdc_delay
---------------

============================= ============== ============== ======= ======= ====== ======= ====== ==============
Figure                        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============================= ============== ============== ======= ======= ====== ======= ====== ==============
coarse_delay_ns               7.892          7.382          6.728   6.752   7.351  7.652   8.177  7.352
fine_delay_ns                 12.56          12.75          12.01   11.14   12.22  12.93   13.57  13.27
coarse_summing_slope_v_per_us 3.312          2.915          2.739   3.207   3.162  3.098   3.178  3.257
fine_summing_slope_v_per_us   0.1131         0.1132         0.1125  0.1231  0.1207 0.1167  0.1307 0.1229
coarse_crossing_vout_v        0.9733         0.9177         0.9064  0.9435  0.9298 0.9373  0.9301 0.9074
fine_crossing_vout_v          0.9073         0.9053         0.9097  0.9086  0.9074 0.9055  0.9039 0.9073
============================= ============== ============== ======= ======= ====== ======= ====== ==============

block_bit_comparator
--------------------

============= ============== ============== ======= ======= ====== ======= ====== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============= ============== ============== ======= ======= ====== ======= ====== ==============
offset_lo_mv  4.554          0.5574         -1.444  0.5512  0.5495 2.548   0.555  -1.456
offset_hi_mv  8.552          4.556          -1.445  12.55   6.548  4.548   2.553  -1.456
offset_abs_mv 8.552          4.556          1.445   12.55   6.548  4.548   2.553  1.456
============= ============== ============== ======= ======= ====== ======= ====== ==============

block_preset
------------

=================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
=================== ============== ============== ======= ======= ====== ======= ====== ==============
preset_width_a_ns   52.18          46.69          28.04   44.52   55.44  42.3    51.49  37.07
preset_width_b_ns   52.11          46.66          28.05   44.42   55.36  42.28   51.45  37.09
preset_start_ns     0.3045         0.2217         0.1267  0.2141  0.2184 0.2991  0.3037 0.1541
preset_width_min_ns 52.11          46.66          28.04   44.42   55.36  42.28   51.45  37.07
preset_width_max_ns 52.18          46.69          28.05   44.52   55.44  42.3    51.49  37.09
=================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_noise
----------------

================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure             ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
================== ============== ============== ======= ======= ====== ======= ====== ==============
summing_node_gain  0.2907         0.3307         0.293   0.3205  0.3285 0.3281  0.363  0.3633
reference_noise_uv 631.5          413.9          283.3   418.4   461.6  411.6   484    317.4
input_noise_uv     303.2          145.4          197.5   247.1   264.2  198.2   143.3  140.3
================== ============== ============== ======= ======= ====== ======= ====== ==============
