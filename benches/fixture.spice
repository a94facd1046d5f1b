* converter clock, reset and instance; the deck sets tclk

vclk_src clk_s 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vrst_src rst_s 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_s rst_n 50

xadc avdd 0 vin vrefp vrefn vcm vth vrp vrn ibias clk rst_n valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 cbsc_adc
