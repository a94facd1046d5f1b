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

======================= ================== ============== ============== ======= ======= ====== ======= ====== ============== ==================== ==============
Row                     Limit              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc Status               Worst at
======================= ================== ============== ============== ======= ======= ====== ======= ====== ============== ==================== ==============
coarse_ceiling          at least 1.45 V    1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969          met on the schematic fs_hot
coarse_turn_on          at most 10 ns      2.315          1.968          1.17    1.225   1.84   4.615   2.377  1.243          met on the schematic fs_cold
coarse_rise             at most 150 ns     92.01          84.29          81.41   108.4   95.45  98.12   92.22  93.75          met on the schematic sf_cold
fine_current_variation  at most 3 %        2.115          2.306          1.45    2.665   2.425  2.684   2.709  1.827          met on the schematic fs_hot
coarse_delay            at most 10 ns      7.432          7.339          6.52    7.181   7.777  7.166   7.713  7.169          met on the schematic sf_hot
fine_delay              at most 50 ns      11.8           12.49          11.46   10.69   12.01  12.2    13.17  12.82          met on the schematic fs_hot
tdc_offset              at most 3 mV       0.0248         0.075          0.025   0.025   0.025  0.025   0.1249 0.075          met on the schematic fs_hot
bit_offset              at most 40 mV      9.111          5.117          2.886   13.1    5.103  5.103   5.108  2.906          met on the schematic sf_cold
preset_width_low        at least 20 ns     51.72          46.12          27.86   44.33   55     41.89   50.74  36.49          met on the schematic ff_cold
preset_width_high       at most 80 ns      51.78          46.16          27.89   44.42   55.08  41.91   50.77  36.52          met on the schematic sf_hot
comparator_noise        at most 150 uV rms 109.9          136.9          103.7   107     138.5  108.5   146.9  131.2          met on the schematic fs_hot
wake_first_coarse_delay at most 10 ns      8.04           7.126          6.699   7.637   8.012  7.188   7.43   6.969          met on the schematic ss_cold_low_rc
wake_coarse_delay       at most 10 ns      8.723          7.235          7.164   8.57    8.435  7.316   7.375  7.049          met on the schematic ss_cold_low_rc
wake_fine_delay         at most 50 ns      11.66          12.53          11.45   10.69   12.04  12.42   13.36  13.04          met on the schematic fs_hot
wake_false_crossings    at most 0          0              0              0       0       0      0       0      0              met on the schematic ss_cold_low_rc
======================= ================== ============== ============== ======= ======= ====== ======= ====== ============== ==================== ==============

block_ramps
-----------

========================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure                     ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
========================== ============== ============== ======= ======= ====== ======= ====== ==============
bias_coarse_ua             1.14           1.219          1.218   1.057   1.192  1.186   1.221  1.247
bias_fine_ua               0.4897         0.502          0.5106  0.4915  0.5006 0.4914  0.5004 0.5159
bias_comparator_ua         1.974          2.017          2.051   1.977   2.012  1.981   2.014  2.07
coarse_current_ua          16.7           18.55          18.84   15.81   18.31  18.09   19.15  20.9
coarse_current_04_ua       17.45          19.52          19.54   16.42   19     18.86   20.18  21.49
coarse_current_145_ua      15.56          16.7           17.96   14.82   16.8   16.68   17.2   19.78
coarse_current_min_ua      15.74          16.95          17.96   14.86   17.07  16.83   17.22  19.81
coarse_current_max_ua      17.41          19.47          19.54   16.42   18.99  18.84   20.15  21.49
coarse_peak_ua             22.68          21.5           26.85   24.9    23.72  19.68   21.08  26.45
coarse_turn_on_ns          2.315          1.968          1.17    1.225   1.84   4.615   2.377  1.243
coarse_rise_ns             92.01          84.29          81.41   108.4   95.45  98.12   92.22  93.75
coarse_ceiling_v           1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969
fine_slope_v_per_us        0.3928         0.3959         0.4095  0.353   0.3552 0.3461  0.3431 0.3244
fine_slope_min_v_per_us    0.3835         0.392          0.4022  0.3445  0.3487 0.3416  0.3357 0.3218
fine_slope_max_v_per_us    0.4082         0.4053         0.431   0.3644  0.369  0.3575  0.3494 0.3331
fine_slope_variation_pct   6.292          3.369          7.043   5.632   5.718  4.58    3.995  3.468
fine_current_ua            0.4909         0.5041         0.5116  0.4936  0.503  0.4931  0.5027 0.5177
fine_current_min_ua        0.4876         0.5004         0.5086  0.49    0.4992 0.4894  0.4987 0.5144
fine_current_max_ua        0.4981         0.5121         0.5161  0.5032  0.5115 0.5028  0.5124 0.5239
fine_current_variation_pct 2.115          2.306          1.45    2.665   2.425  2.684   2.709  1.827
fine_turn_on_ns            1.049          0.6315         0.4837  0.6314  0.5885 1.365   0.925  0.4622
========================== ============== ============== ======= ======= ====== ======= ====== ==============

block_tdc_offset
----------------

============= ============== ============== ========== ========== ========== ========== ========== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold    sf_cold    sf_hot     fs_cold    fs_hot     ff_hot_high_rc
============= ============== ============== ========== ========== ========== ========== ========== ==============
offset_mv     -0.0248        -0.075         -0.025     -0.025     -0.025     -0.025     -0.1249    -0.075
offset_abs_mv 0.0248         0.075          0.025      0.025      0.025      0.025      0.1249     0.075
hysteresis_mv -6.402e-14     -6.377e-14     -5.827e-14 -5.827e-14 -5.827e-14 -5.827e-14 -1.665e-14 -6.377e-14
============= ============== ============== ========== ========== ========== ========== ========== ==============

block_tdc_delay
---------------

============================= ============== ============== ======= ======= ====== ======= ====== ==============
Figure                        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============================= ============== ============== ======= ======= ====== ======= ====== ==============
coarse_delay_ns               7.432          7.339          6.52    7.181   7.777  7.166   7.713  7.169
fine_delay_ns                 11.8           12.49          11.46   10.69   12.01  12.2    13.17  12.82
coarse_summing_slope_v_per_us 2.995          3.197          2.935   2.775   3.131  3.31    3.473  3.497
fine_summing_slope_v_per_us   0.1466         0.1454         0.1392  0.1504  0.1547 0.1528  0.1545 0.1577
coarse_crossing_vout_v        0.8962         0.8895         0.8904  0.8925  0.8917 0.8931  0.8923 0.8914
fine_crossing_vout_v          0.9009         0.8972         0.9006  0.9016  0.9003 0.8982  0.8967 0.8995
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
preset_width_a_ns   51.78          46.16          27.86   44.42   55.08  41.91   50.77  36.49
preset_width_b_ns   51.72          46.12          27.89   44.33   55     41.89   50.74  36.52
preset_start_ns     0.3965         0.3089         0.1939  0.2935  0.313  0.386   0.4014 0.2332
preset_width_min_ns 51.72          46.12          27.86   44.33   55     41.89   50.74  36.49
preset_width_max_ns 51.78          46.16          27.89   44.42   55.08  41.91   50.77  36.52
=================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_noise
----------------

================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure             ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
================== ============== ============== ======= ======= ====== ======= ====== ==============
summing_node_gain  0.3464         0.3588         0.3395  0.3615  0.3553 0.3689  0.3929 0.3905
reference_noise_uv 283            354.1          268.2   262.9   338.9  270.8   360    314
input_noise_uv     109.9          136.9          103.7   107     138.5  108.5   146.9  131.2
================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_wake
---------------

===================== ============== ============== ======= ======== ======== ======= ======= ==============
Figure                ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold  sf_hot   fs_cold fs_hot  ff_hot_high_rc
===================== ============== ============== ======= ======== ======== ======= ======= ==============
crossing_latch_peak   0.003419       0.003938       0.01648 0.001314 0.008943 0.03069 0.07217 0.1924
first_coarse_delay_ns 8.04           7.126          6.699   7.637    8.012    7.188   7.43    6.969
first_fine_delay_ns   11.69          12.48          11.4    10.78    12.12    12.31   13.32   13
slept_ns              481.4          452.4          509     503.9    424.6    467.1   416.8   432.7
preset_ns             50.79          44.99          27.43   43.71    54.02    40.78   49.19   35.85
wake_to_preset_end_ns 50.43          44.77          27.26   43.42    53.75    40.48   48.89   35.67
false_crossings       0              0              0       0        0        0       0       0
wake_coarse_delay_ns  8.723          7.235          7.164   8.57     8.435    7.316   7.375   7.049
wake_fine_delay_ns    11.66          12.53          11.45   10.69    12.04    12.42   13.36   13.04
===================== ============== ============== ======= ======== ======== ======= ======= ==============
