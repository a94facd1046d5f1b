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
coarse_turn_on         at most 10 ns      2.304          1.958          1.173   1.23    1.847  4.49    2.387  1.242          met on the schematic    fs_cold
coarse_rise            at most 150 ns     92.01          84.49          81.46   108.6   95.67  98.08   92.34  93.81          met on the schematic    sf_cold
fine_current_variation at most 3 %        2.129          2.284          1.437   2.651   2.408  2.676   2.63   1.82           met on the schematic    fs_cold
coarse_delay           at most 10 ns      6.234          5.961          5.362   5.709   6.192  6.064   6.39   5.932          met on the schematic    fs_hot
fine_delay             at most 50 ns      11.97          11.72          11.25   10.79   11.87  12      12.44  12.42          met on the schematic    fs_hot
tdc_offset             at most 3 mV       0.025          0.1251         0.0353  0.025   0.025  0.025   0.3748 0.1251         met on the schematic    fs_hot
bit_offset             at most 40 mV      8.554          4.558          1.443   12.55   6.55   4.55    2.554  1.455          met on the schematic    sf_cold
preset_width_low       at least 20 ns     51.81          46.54          27.94   44.26   55.22  42.09   51.3   35.78          met on the schematic    ff_cold
preset_width_high      at most 80 ns      51.85          46.58          27.97   44.34   55.28  42.11   51.3   36.99          met on the schematic    sf_hot
comparator_noise       at most 150 uV rms 173.7          179.6          137.2   168.5   196.5  157.8   195.8  167.4          missed on the schematic sf_hot
====================== ================== ============== ============== ======= ======= ====== ======= ====== ============== ======================= ========

block_ramps
-----------

========================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure                     ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
========================== ============== ============== ======= ======= ====== ======= ====== ==============
bias_coarse_ua             1.14           1.219          1.218   1.057   1.192  1.186   1.221  1.247
bias_fine_ua               0.4897         0.502          0.5106  0.4915  0.5006 0.4914  0.5004 0.5159
bias_comparator_ua         1.974          2.017          2.05    1.977   2.011  1.981   2.013  2.071
coarse_current_ua          16.7           18.55          18.84   15.81   18.31  18.09   19.15  20.91
coarse_current_04_ua       17.46          19.52          19.54   16.43   19.01  18.86   20.18  21.49
coarse_current_145_ua      15.55          16.72          17.96   14.82   16.79  16.7    17.18  19.78
coarse_current_min_ua      15.63          16.99          17.97   14.91   17.05  16.9    17.36  19.8
coarse_current_max_ua      17.44          19.47          19.49   16.41   19     18.85   20.18  21.49
coarse_peak_ua             22.24          21.39          26.57   23.4    23.38  19.85   20.97  26.29
coarse_turn_on_ns          2.304          1.958          1.173   1.23    1.847  4.49    2.387  1.242
coarse_rise_ns             92.01          84.49          81.46   108.6   95.67  98.08   92.34  93.81
coarse_ceiling_v           1.62           1.611          1.98    1.62    1.62   1.619   1.602  1.969
fine_slope_v_per_us        0.3928         0.3959         0.4095  0.353   0.3551 0.346   0.3454 0.3244
fine_slope_min_v_per_us    0.3835         0.392          0.4022  0.3445  0.3487 0.3416  0.3408 0.3218
fine_slope_max_v_per_us    0.4082         0.4053         0.431   0.3644  0.369  0.3575  0.3589 0.3331
fine_slope_variation_pct   6.288          3.36           7.043   5.636   5.722  4.574   5.246  3.461
fine_current_ua            0.4909         0.5041         0.5116  0.4936  0.503  0.4931  0.5026 0.5177
fine_current_min_ua        0.4876         0.5004         0.5086  0.49    0.4992 0.4894  0.4987 0.5144
fine_current_max_ua        0.4981         0.512          0.516   0.5032  0.5114 0.5027  0.512  0.5238
fine_current_variation_pct 2.129          2.284          1.437   2.651   2.408  2.676   2.63   1.82
fine_turn_on_ns            1.052          0.6317         0.4818  0.6305  0.5918 1.368   0.9276 0.4646
========================== ============== ============== ======= ======= ====== ======= ====== ==============

block_tdc_offset
----------------

============= ============== ============== ========== ========== ========== ========== ========= ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold    sf_cold    sf_hot     fs_cold    fs_hot    ff_hot_high_rc
============= ============== ============== ========== ========== ========== ========== ========= ==============
offset_mv     -0.025         -0.1251        -0.0353    -0.025     -0.025     -0.025     -0.3748   -0.1251
offset_abs_mv 0.025          0.1251         0.0353     0.025      0.025      0.025      0.3748    0.1251
hysteresis_mv -5.827e-14     -1.091e-14     -1.507e-13 -5.827e-14 -5.827e-14 -5.827e-14 8.438e-15 -1.091e-14
============= ============== ============== ========== ========== ========== ========== ========= ==============

block_tdc_delay
---------------

============================= ============== ============== ======= ======= ====== ======= ====== ==============
Figure                        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============================= ============== ============== ======= ======= ====== ======= ====== ==============
coarse_delay_ns               6.234          5.961          5.362   5.709   6.192  6.064   6.39   5.932
fine_delay_ns                 11.97          11.72          11.25   10.79   11.87  12      12.44  12.42
coarse_summing_slope_v_per_us 4.012          3.616          3.611   3.629   3.752  3.947   3.866  3.908
fine_summing_slope_v_per_us   0.1272         0.1322         0.1343  0.1382  0.1344 0.1324  0.1594 0.1627
coarse_crossing_vout_v        0.9488         0.9138         0.9076  0.9274  0.9209 0.9272  0.9237 0.907
fine_crossing_vout_v          0.9034         0.9008         0.9047  0.9047  0.9036 0.9014  0.8999 0.9032
============================= ============== ============== ======= ======= ====== ======= ====== ==============

block_bit_comparator
--------------------

============= ============== ============== ======= ======= ====== ======= ====== ==============
Figure        ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
============= ============== ============== ======= ======= ====== ======= ====== ==============
offset_lo_mv  4.556          0.5588         -1.443  0.5527  0.551  2.55    0.5565 -1.454
offset_hi_mv  8.554          4.558          -1.443  12.55   6.55   4.55    2.554  -1.455
offset_abs_mv 8.554          4.558          1.443   12.55   6.55   4.55    2.554  1.455
============= ============== ============== ======= ======= ====== ======= ====== ==============

block_preset
------------

=================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure              ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
=================== ============== ============== ======= ======= ====== ======= ====== ==============
preset_width_a_ns   51.85          46.58          27.94   44.34   55.28  42.11   51.3   35.78
preset_width_b_ns   51.81          46.54          27.97   44.26   55.22  42.09   51.3   36.99
preset_start_ns     0.3967         0.3086         0.1938  0.2942  0.3131 0.3865  0.4022 0.227
preset_width_min_ns 51.81          46.54          27.94   44.26   55.22  42.09   51.3   35.78
preset_width_max_ns 51.85          46.58          27.97   44.34   55.28  42.11   51.3   36.99
=================== ============== ============== ======= ======= ====== ======= ====== ==============

comparator_noise
----------------

================== ============== ============== ======= ======= ====== ======= ====== ==============
Figure             ss_cold_low_rc ff_hot_low_vdd ff_cold sf_cold sf_hot fs_cold fs_hot ff_hot_high_rc
================== ============== ============== ======= ======= ====== ======= ====== ==============
summing_node_gain  0.3953         0.4039         0.3947  0.4166  0.4191 0.4153  0.4258 0.4375
reference_noise_uv 640.8          488.4          326.7   440.3   506.3  456.1   589.5  387.6
input_noise_uv     173.7          179.6          137.2   168.5   196.5  157.8   195.8  167.4
================== ============== ============== ======= ======= ====== ======= ====== ==============
