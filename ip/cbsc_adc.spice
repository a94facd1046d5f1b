* CBSC cyclic converter: the stage's blocks, and the stage wired to its controller

.subckt cbsc_stage avdd avss vin vrefp vrefn vcm vth vrp vrn ibias
+ track xfer_a xfer_b refp refn sel_in strobe_in hi lo status

* capacitor pairs and their switches
xcore vin vout vrefp vrefn vcm xc bc
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gcmp_a gcmp_a_p gcmp_b gcmp_b_p gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ gtop_a gtop_b avdd avss cbsc_core
xdrv track xfer_a xfer_b refp refn sel_in top_a top_b ptr_a preset
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gcmp_a gcmp_a_p gcmp_b gcmp_b_p gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ swap_a swap_b gtop_a gtop_b avdd avss switch_drivers

* threshold detection and sequencing
xcmp xc vth cmp ibcmp avdd avss tdc_comparator
xlogic cmp swap_a swap_b gtop_a gtop_b gcmp_a gcmp_b track strobe_in preset e1 e2 top_a top_b ptr_a strobe status
+ avdd avss cbsc_logic

* ramps and bias
xbias ibias ibc ibf ibcmp avdd avss bias_mirror
xcoarse vout e1 ibc avdd avss ramp_coarse
xfine vout e2 ibf avdd avss ramp_fine

* digit decisions
xhi bc vrp strobe hi avdd avss bit_comparator
xlo vrn bc strobe lo avdd avss bit_comparator

.ends cbsc_stage

.subckt cbsc_adc avdd avss vin vrefp vrefn vcm vth vrp vrn ibias clk rst_n valid
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

xstage avdd avss vin vrefp vrefn vcm vth vrp vrn ibias
+ track xfer_a xfer_b refp refn sel_in strobe_in hi lo status cbsc_stage

* controller and its bridges
ain [clk rst_n hi lo status] [dclk drst dhi dlo dstatus] cbsc_adc_in
actl [dstatus dlo dhi drst dclk]
+ [dspare dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dstrobe dsel drefn drefp dxfer_b dxfer_a dtrack]
+ null cbsc_adc_ctrl
aphase [dtrack dxfer_a dxfer_b drefp drefn dsel dstrobe] [track xfer_a xfer_b refp refn sel_in strobe_in]
+ cbsc_adc_out
acode [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] cbsc_adc_out

.model cbsc_adc_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=0.2n fall_delay=0.2n)
.model cbsc_adc_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model cbsc_adc_ctrl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cbsc_ctrl.vvp"] delay=1n)

.ends cbsc_adc
