* Converter for the benches: the CBSC stage wired to its controller, run in Icarus through d_cosim

.subckt cbsc_adc avdd avss vin vrefp vrefn vcm vth vrp vrn ibias clk rst_n valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

xstage avdd avss vin vrefp vrefn vcm vth vrp vrn ibias
+ track xfer_a xfer_b refp refn sel_in strobe_in cmp_on hi lo status cbsc_stage

* controller and its bridges
ain [clk rst_n hi lo status] [dclk drst dhi dlo dstatus] cbsc_adc_in
actl [dstatus dlo dhi drst dclk]
+ [dcmp_on dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dstrobe dsel drefn drefp dxfer_b dxfer_a dtrack]
+ null cbsc_adc_ctrl
aphase [dtrack dxfer_a dxfer_b drefp drefn dsel dstrobe dcmp_on]
+ [track xfer_a xfer_b refp refn sel_in strobe_in cmp_on]
+ cbsc_adc_out
acode [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] cbsc_adc_out

.model cbsc_adc_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n)
.model cbsc_adc_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model cbsc_adc_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cbsc_ctrl.vvp"] delay=1n)

.ends cbsc_adc
