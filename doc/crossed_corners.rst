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

====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ========
Row                    Limit              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc Status                  Worst at
====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ========
coarse_ceiling         at least 1.45 V    1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969          met on the schematic    fs_hot
coarse_turn_on         at most 10 ns      2.302          1.956          1.174   1.23    1.875  4.491   2.388  1.232          met on the schematic    fs_cold
coarse_rise            at most 150 ns     92.78          85.24          81.6    109.3   96.37  98.81   93.1   93.98          met on the schematic    sf_cold
fine_current_variation at most 3 %        2.079          2.251          1.433   2.586   2.343  2.623   2.622  1.793          met on the schematic    fs_cold
coarse_delay           at most 10 ns      7.348          7.798          7.225   6.857   7.804  7.607   8.327  8.097          met on the schematic    fs_hot
fine_delay             at most 50 ns      11.38          12.01          11.05   10.2    11.47  11.82   12.74  12.37          met on the schematic    fs_hot
tdc_offset             at most 3 mV       0.0249         0.075          0.025   0.025   0.025  0.025   0.1748 0.075          met on the schematic    fs_hot
bit_offset             at most 40 mV      9.111          5.117          2.886   13.1    5.103  5.103   5.108  2.906          met on the schematic    sf_cold
preset_width_low       at least 20 ns     51.73          46.13          27.86   44.34   55     41.89   50.75  35.4           met on the schematic    ff_cold
preset_width_high      at most 80 ns      51.78          46.16          27.89   44.42   55.08  41.91   50.77  36.52          met on the schematic    sf_hot
comparator_noise       at most 150 uV rms 141.7          153.8          120.1   137.5   165.1  131     161.7  144.4          missed on the schematic sf_hot
====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ========

block_ramps
-----------

========================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure                     ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
========================== ============== ============== ======= ======= ====== ======= ====== ==============
bias_coarse_ua             1.14           1.219          1.218   1.057   1.192  1.186   1.221  1.247
bias_fine_ua               0.4897         0.502          0.5106  0.4915  0.5006 0.4914  0.5004 0.5159
bias_comparator_ua         1.974          2.017          2.05    1.977   2.011  1.981   2.014  2.07
coarse_current_ua          16.7           18.56          18.84   15.81   18.31  18.1    19.16  20.91
coarse_current_04_ua       17.47          19.52          19.54   16.43   19.01  18.86   20.18  21.5
coarse_current_145_ua      15.55          16.74          17.96   14.83   16.78  16.69   17.19  19.78
coarse_current_min_ua      15.68          17.04          17.99   14.97   16.93  16.84   17.39  19.8
coarse_current_max_ua      17.44          19.46          19.53   16.42   18.98  18.82   20.16  21.49
coarse_peak_ua             22.09          21.39          26.63   23.41   23.52  19.85   20.97  26.23
coarse_turn_on_ns          2.302          1.956          1.174   1.23    1.875  4.491   2.388  1.232
coarse_rise_ns             92.78          85.24          81.6    109.3   96.37  98.81   93.1   93.98
coarse_ceiling_v           1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969
fine_slope_v_per_us        0.3927         0.3958         0.4095  0.3529  0.355  0.346   0.3454 0.3243
fine_slope_min_v_per_us    0.3834         0.392          0.4022  0.3444  0.3486 0.3416  0.3408 0.3218
fine_slope_max_v_per_us    0.4082         0.4053         0.431   0.3643  0.369  0.3575  0.3592 0.333
fine_slope_variation_pct   6.303          3.364          7.045   5.653   5.744  4.582   5.328  3.467
fine_current_ua            0.4909         0.504          0.5116  0.4936  0.5029 0.4931  0.5026 0.5177
fine_current_min_ua        0.4876         0.5004         0.5086  0.49    0.4992 0.4894  0.4987 0.5144
fine_current_max_ua        0.4979         0.5118         0.516   0.5028  0.511  0.5024  0.5119 0.5237
fine_current_variation_pct 2.079          2.251          1.433   2.586   2.343  2.623   2.622  1.793
fine_turn_on_ns            1.049          0.6311         0.4828  0.6357  0.5886 1.36    0.926  0.4611
========================== ============== ============== ======= ======= ====== ======= ====== ==============

block_tdc_offset
----------------

============= ============== ============== ========== ========== ========== ========== ========== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold    sf_cold    sf_hot     fs_cold    fs_hot     ff_hot_high_rc
============= ============== ============== ========== ========== ========== ========== ========== ==============
offset_mv     -0.0249        -0.075         -0.025     -0.025     -0.025     -0.025     -0.1748    -0.075
offset_abs_mv 0.0249         0.075          0.025      0.025      0.025      0.025      0.1748     0.075
hysteresis_mv -5.631e-15     4.725e-14      -5.827e-14 -5.827e-14 -5.827e-14 -5.827e-14 -8.055e-14 4.725e-14
============= ============== ============== ========== ========== ========== ========== ========== ==============

block_tdc_delay
---------------

============================= ============== ============== ======= ======= ====== ======= ====== ==============
Figure                        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============================= ============== ============== ======= ======= ====== ======= ====== ==============
coarse_delay_ns               7.348          7.798          7.225   6.857   7.804  7.607   8.327  8.097
fine_delay_ns                 11.38          12.01          11.05   10.2    11.47  11.82   12.74  12.37
coarse_summing_slope_v_per_us 3.504          2.928          2.464   3.046   3.113  3.251   3.296  3.054
fine_summing_slope_v_per_us   0.1295         0.1324         0.1323  0.1394  0.1384 0.1366  0.1527 0.1564
coarse_crossing_vout_v        0.9673         0.9079         0.8928  0.9389  0.9228 0.9309  0.9244 0.8955
fine_crossing_vout_v          0.9032         0.9007         0.9047  0.9046  0.9034 0.9013  0.8997 0.9031
============================= ============== ============== ======= ======= ====== ======= ====== ==============

block_bit_comparator
--------------------

============= ============== ============== ======= ======= ====== ======= ====== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============= ============== ============== ======= ======= ====== ======= ====== ==============
offset_lo_mv  5.115          1.118          -2.885  1.108   1.105  1.102   1.109  1.093
offset_hi_mv  9.111          5.117          -2.886  13.1    5.103  5.103   5.108  -2.906
offset_abs_mv 9.111          5.117          2.886   13.1    5.103  5.103   5.108  2.906
============= ============== ============== ======= ======= ====== ======= ====== ==============

block_preset
------------

=================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
=================== ============== ============== ======= ======= ====== ======= ====== ==============
preset_width_a_ns   51.78          46.16          27.86   44.42   55.08  41.91   50.77  35.4
preset_width_b_ns   51.73          46.13          27.89   44.34   55     41.89   50.75  36.52
preset_start_ns     0.3965         0.3088         0.194   0.2937  0.3129 0.3861  0.4014 0.2268
preset_width_min_ns 51.73          46.13          27.86   44.34   55     41.89   50.75  35.4
preset_width_max_ns 51.78          46.16          27.89   44.42   55.08  41.91   50.77  36.52
=================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_noise
----------------

================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure             ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
================== ============== ============== ======= ======= ====== ======= ====== ==============
summing_node_gain  0.3548         0.3668         0.3475  0.3716  0.367  0.377   0.3969 0.3981
reference_noise_uv 566            444.4          300.6   396.3   456    410.3   509.7  351.7
input_noise_uv     141.7          153.8          120.1   137.5   165.1  131     161.7  144.4
================== ============== ============== ======= ======= ====== ======= ====== ==============
