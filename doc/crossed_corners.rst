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

======================= ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ==============
Row                     Limit              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc Status                  Worst at
======================= ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ==============
coarse_ceiling          at least 1.45 V    1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969          met on the schematic    fs_hot
coarse_turn_on          at most 10 ns      2.291          1.97           1.17    1.224   1.843  4.614   2.379  1.244          met on the schematic    fs_cold
coarse_rise             at most 150 ns     93.05          85.53          81.58   109.5   96.47  99.13   93.38  94.03          met on the schematic    sf_cold
fine_current_variation  at most 3 %        2.058          2.239          1.427   2.58    2.358  2.601   2.614  1.788          met on the schematic    fs_hot
coarse_delay            at most 10 ns      8.361          8.381          7.759   7.584   7.851  8.639   9.213  8.602          met on the schematic    fs_hot
fine_delay              at most 50 ns      11.79          12.34          11.39   10.61   11.96  12.21   13.56  12.68          met on the schematic    fs_hot
tdc_offset              at most 3 mV       0.0249         0.0758         0.025   0.025   0.025  0.025   0.3228 0.075          met on the schematic    fs_hot
bit_offset              at most 40 mV      9.111          5.117          2.886   13.1    5.103  5.103   5.108  2.906          met on the schematic    sf_cold
preset_width_low        at least 20 ns     51.72          45.12          27.86   44.34   55     41.89   50.22  36.49          met on the schematic    ff_cold
preset_width_high       at most 80 ns      51.78          46.12          27.89   44.42   55.07  41.91   50.74  36.52          met on the schematic    sf_hot
comparator_noise        at most 150 uV rms 104.4          131.1          99.58   102.4   132.9  103     146.2  125.6          met on the schematic    fs_hot
wake_first_coarse_delay at most 10 ns      9.632          8.838          8.47    7.782   8.289  8.926   9.392  8.609          met on the schematic    ss_cold_low_rc
wake_coarse_delay       at most 10 ns      10.19          9.069          8.944   8.522   8.634  9.283   9.534  8.826          missed on the schematic ss_cold_low_rc
wake_fine_delay         at most 50 ns      11.69          12.3           11.36   10.67   11.97  12.34   13.95  12.85          met on the schematic    fs_hot
wake_false_crossings    at most 0          0              0              0       0       0      0       0      0              met on the schematic    ss_cold_low_rc
======================= ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ==============

block_ramps
-----------

========================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure                     ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
========================== ============== ============== ======= ======= ====== ======= ====== ==============
bias_coarse_ua             1.14           1.219          1.218   1.057   1.192  1.186   1.221  1.247
bias_fine_ua               0.4897         0.502          0.5106  0.4915  0.5006 0.4914  0.5004 0.5159
bias_comparator_ua         1.974          2.017          2.051   1.977   2.012  1.981   2.014  2.07
coarse_current_ua          16.7           18.57          18.84   15.81   18.31  18.1    19.16  20.9
coarse_current_04_ua       17.46          19.52          19.54   16.43   19.01  18.86   20.18  21.5
coarse_current_145_ua      15.56          16.71          17.97   14.81   16.79  16.7    17.19  19.78
coarse_current_min_ua      15.61          16.95          18.01   14.91   17.04  16.89   17.29  19.82
coarse_current_max_ua      17.41          19.5           19.49   16.41   19     18.83   20.13  21.49
coarse_peak_ua             22.42          21.56          26.85   24.91   23.9   19.69   21.09  26.47
coarse_turn_on_ns          2.291          1.97           1.17    1.224   1.843  4.614   2.379  1.244
coarse_rise_ns             93.05          85.53          81.58   109.5   96.47  99.13   93.38  94.03
coarse_ceiling_v           1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969
fine_slope_v_per_us        0.3927         0.3958         0.4095  0.3529  0.3551 0.346   0.3453 0.3243
fine_slope_min_v_per_us    0.3834         0.392          0.4022  0.3444  0.3486 0.3416  0.3408 0.3218
fine_slope_max_v_per_us    0.4082         0.4053         0.431   0.3643  0.369  0.3575  0.359  0.3331
fine_slope_variation_pct   6.308          3.379          7.048   5.654   5.741  4.59    5.269  3.477
fine_current_ua            0.4909         0.504          0.5116  0.4936  0.5029 0.4931  0.5026 0.5177
fine_current_min_ua        0.4876         0.5004         0.5086  0.49    0.4992 0.4894  0.4987 0.5144
fine_current_max_ua        0.4978         0.5117         0.5159  0.5028  0.5111 0.5023  0.5119 0.5236
fine_current_variation_pct 2.058          2.239          1.427   2.58    2.358  2.601   2.614  1.788
fine_turn_on_ns            1.047          0.6311         0.4831  0.6314  0.5895 1.357   0.9221 0.4627
========================== ============== ============== ======= ======= ====== ======= ====== ==============

block_tdc_offset
----------------

============= ============== ============== ========== ========== ========== ========== ========== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold    sf_cold    sf_hot     fs_cold    fs_hot     ff_hot_high_rc
============= ============== ============== ========== ========== ========== ========== ========== ==============
offset_mv     -0.0249        -0.0758        -0.025     -0.025     -0.025     -0.025     -0.3228    -0.075
offset_abs_mv 0.0249         0.0758         0.025      0.025      0.025      0.025      0.3228     0.075
hysteresis_mv -5.631e-15     -4.077e-14     -5.827e-14 -5.827e-14 -5.827e-14 -5.827e-14 -4.358e-14 -6.377e-14
============= ============== ============== ========== ========== ========== ========== ========== ==============

block_tdc_delay
---------------

============================= ============== ============== ======= ======= ====== ======= ====== ==============
Figure                        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============================= ============== ============== ======= ======= ====== ======= ====== ==============
coarse_delay_ns               8.361          8.381          7.759   7.584   7.851  8.639   9.213  8.602
fine_delay_ns                 11.79          12.34          11.39   10.61   11.96  12.21   13.56  12.68
coarse_summing_slope_v_per_us 2.495          2.693          2.248   2.535   2.989  2.702   2.965  2.931
fine_summing_slope_v_per_us   0.1468         0.1468         0.1406  0.1507  0.1556 0.1535  0.1552 0.1591
coarse_crossing_vout_v        0.887          0.8776         0.876   0.887   0.8887 0.8803  0.8807 0.8781
fine_crossing_vout_v          0.9009         0.8971         0.9006  0.9016  0.9003 0.8982  0.8967 0.8995
============================= ============== ============== ======= ======= ====== ======= ====== ==============

block_bit_comparator
--------------------

============= ============== ============== ======= ======= ====== ======= ====== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============= ============== ============== ======= ======= ====== ======= ====== ==============
offset_lo_mv  5.115          1.118          -2.885  1.108   1.105  1.102   1.109  -2.906
offset_hi_mv  9.111          5.117          -2.886  13.1    5.103  5.103   5.108  1.094
offset_abs_mv 9.111          5.117          2.886   13.1    5.103  5.103   5.108  2.906
============= ============== ============== ======= ======= ====== ======= ====== ==============

block_preset
------------

=================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
=================== ============== ============== ======= ======= ====== ======= ====== ==============
preset_width_a_ns   51.78          45.12          27.86   44.42   55.07  41.91   50.22  36.49
preset_width_b_ns   51.72          46.12          27.89   44.34   55     41.89   50.74  36.52
preset_start_ns     0.3965         0.3072         0.194   0.2936  0.3129 0.386   0.4022 0.2329
preset_width_min_ns 51.72          45.12          27.86   44.34   55     41.89   50.22  36.49
preset_width_max_ns 51.78          46.12          27.89   44.42   55.07  41.91   50.74  36.52
=================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_noise
----------------

================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure             ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
================== ============== ============== ======= ======= ====== ======= ====== ==============
summing_node_gain  0.3421         0.3674         0.3375  0.3582  0.3634 0.3711  0.3988 0.3934
reference_noise_uv 261.2          330.8          251.4   245.1   315.8  250     348.7  293.5
input_noise_uv     104.4          131.1          99.58   102.4   132.9  103     146.2  125.6
================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_wake
---------------

===================== ============== ============== ======= ======== ======== ======= ======= ==============
Figure                ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold  sf_hot   fs_cold fs_hot  ff_hot_high_rc
===================== ============== ============== ======= ======== ======== ======= ======= ==============
crossing_latch_peak   0.003148       0.003759       0.01596 0.001145 0.008582 0.03037 0.07075 0.1929
first_coarse_delay_ns 9.632          8.838          8.47    7.782    8.289    8.926   9.392   8.609
first_fine_delay_ns   11.78          12.37          11.34   10.67    11.94    12.33   13.88   12.86
slept_ns              465.6          433.5          499.8   504.3    424.6    443.6   378.9   412.2
preset_ns             50.78          44.98          27.43   43.69    53.98    40.78   49.18   35.84
wake_to_preset_end_ns 50.42          44.77          27.25   43.39    53.72    40.48   48.89   35.66
false_crossings       0              0              0       0        0        0       0       0
wake_coarse_delay_ns  10.19          9.069          8.944   8.522    8.634    9.283   9.534   8.826
wake_fine_delay_ns    11.69          12.3           11.36   10.67    11.97    12.34   13.95   12.85
===================== ============== ============== ======= ======== ======== ======= ======= ==============
