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
coarse_turn_on          at most 10 ns      2.307          1.97           1.17    1.224   1.835  4.615   2.379  1.242          met on the schematic fs_cold
coarse_rise             at most 150 ns     93.04          85.52          81.57   109.5   96.47  99.12   93.36  94.02          met on the schematic sf_cold
fine_current_variation  at most 3 %        2.065          2.238          1.426   2.578   2.357  2.601   2.631  1.782          met on the schematic fs_hot
coarse_delay            at most 10 ns      7.846          7.855          7.055   7.086   7.533  8.084   8.825  7.962          met on the schematic fs_hot
fine_delay              at most 50 ns      11.79          12.34          11.41   10.63   11.96  12.21   13.55  12.68          met on the schematic fs_hot
tdc_offset              at most 3 mV       0.0249         0.0758         0.025   0.025   0.025  0.025   0.3228 0.075          met on the schematic fs_hot
bit_offset              at most 40 mV      9.111          5.117          2.886   13.1    5.103  5.103   5.108  2.906          met on the schematic sf_cold
preset_width_low        at least 20 ns     51.72          46.12          27.86   44.33   55     41.89   50.74  36.49          met on the schematic ff_cold
preset_width_high       at most 80 ns      51.78          46.16          27.89   44.42   55.08  41.91   50.77  36.52          met on the schematic sf_hot
comparator_noise        at most 150 uV rms 104.5          131.4          99.78   102.5   133.1  103.1   146.4  125.8          met on the schematic fs_hot
wake_first_coarse_delay at most 10 ns      9.468          8.741          8.507   7.601   8.121  8.882   9.351  8.531          met on the schematic ss_cold_low_rc
wake_coarse_delay       at most 10 ns      9.385          8.492          8.503   7.669   7.928  8.709   9.144  8.25           met on the schematic ss_cold_low_rc
wake_fine_delay         at most 50 ns      11.7           12.33          11.38   10.6    11.97  12.32   13.87  12.89          met on the schematic fs_hot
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
coarse_current_ua          16.7           18.57          18.84   15.81   18.31  18.1    19.16  20.91
coarse_current_04_ua       17.46          19.52          19.54   16.43   19.01  18.86   20.18  21.5
coarse_current_145_ua      15.57          16.71          17.97   14.81   16.78  16.69   17.19  19.78
coarse_current_min_ua      15.58          16.95          18.01   14.91   16.9   16.86   17.29  19.82
coarse_current_max_ua      17.46          19.5           19.49   16.41   18.98  18.82   20.13  21.49
coarse_peak_ua             22.21          21.56          26.86   24.91   23.93  19.69   21.09  26.44
coarse_turn_on_ns          2.307          1.97           1.17    1.224   1.835  4.615   2.379  1.242
coarse_rise_ns             93.04          85.52          81.57   109.5   96.47  99.12   93.36  94.02
coarse_ceiling_v           1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969
fine_slope_v_per_us        0.3927         0.3958         0.4095  0.3529  0.3551 0.346   0.3454 0.3243
fine_slope_min_v_per_us    0.3834         0.392          0.4022  0.3444  0.3486 0.3416  0.3408 0.3218
fine_slope_max_v_per_us    0.4082         0.4053         0.431   0.3643  0.369  0.3575  0.3592 0.3331
fine_slope_variation_pct   6.305          3.379          7.049   5.654   5.742  4.59    5.322  3.479
fine_current_ua            0.4909         0.504          0.5116  0.4936  0.5029 0.4931  0.5026 0.5177
fine_current_min_ua        0.4876         0.5004         0.5086  0.49    0.4992 0.4894  0.4987 0.5144
fine_current_max_ua        0.4978         0.5117         0.5159  0.5028  0.5111 0.5023  0.512  0.5236
fine_current_variation_pct 2.065          2.238          1.426   2.578   2.357  2.601   2.631  1.782
fine_turn_on_ns            1.04           0.6304         0.4829  0.6337  0.5899 1.356   0.9203 0.4604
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
coarse_delay_ns               7.846          7.855          7.055   7.086   7.533  8.084   8.825  7.962
fine_delay_ns                 11.79          12.34          11.41   10.63   11.96  12.21   13.55  12.68
coarse_summing_slope_v_per_us 2.742          2.852          2.529   2.789   3.129  2.842   3.067  3.056
fine_summing_slope_v_per_us   0.1469         0.147          0.1407  0.1508  0.1557 0.1536  0.1553 0.1592
coarse_crossing_vout_v        0.8922         0.8838         0.884   0.8921  0.8921 0.8858  0.8856 0.8845
fine_crossing_vout_v          0.9008         0.897          0.9006  0.9016  0.9002 0.8981  0.8966 0.8994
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
summing_node_gain  0.3413         0.3674         0.3374  0.3574  0.3618 0.3707  0.3988 0.3927
reference_noise_uv 261.9          331.8          252.4   245.8   316.6  250.6   349.4  294.1
input_noise_uv     104.5          131.4          99.78   102.5   133.1  103.1   146.4  125.8
================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_wake
---------------

===================== ============== ============== ======= ======== ======== ======= ======= ==============
Figure                ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold  sf_hot   fs_cold fs_hot  ff_hot_high_rc
===================== ============== ============== ======= ======== ======== ======= ======= ==============
crossing_latch_peak   0.00345        0.004096       0.01728 0.001396 0.008828 0.03076 0.07124 0.1913
first_coarse_delay_ns 9.468          8.741          8.507   7.601    8.121    8.882   9.351   8.531
first_fine_delay_ns   11.79          12.37          11.34   10.73    12.04    12.33   13.9    12.85
slept_ns              468            434.1          500.1   505.8    426.5    444.6   378.5   412.6
preset_ns             50.78          44.98          27.43   43.7     53.99    40.77   49.18   35.84
wake_to_preset_end_ns 50.42          44.77          27.25   43.41    53.72    40.48   48.89   35.66
false_crossings       0              0              0       0        0        0       0       0
wake_coarse_delay_ns  9.385          8.492          8.503   7.669    7.928    8.709   9.144   8.25
wake_fine_delay_ns    11.7           12.33          11.38   10.6     11.97    12.32   13.87   12.89
===================== ============== ============== ======= ======== ======== ======= ======= ==============
