* CBSC stage: the analog macro, with the pairs, comparators, ramps, logic and drivers

.subckt cbsc_stage avdd avss vin vrefp vrefn vcm vth vrp vrn ibias
+ track xfer_a xfer_b refp refn sel_in strobe_in cmp_on hi lo status

* capacitor pairs and their switches
xcore vin vout vrefp vrefn vcm xa xb bc
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ gtop_a gtop_b avdd avss cbsc_core
xdrv track xfer_a xfer_b refp refn sel_in top_a top_b ptr_a preset
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gcmp_a gcmp_b gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ swap_a swap_b gtop_a gtop_b avdd avss switch_drivers

* threshold detection and sequencing
* The comparator pointer (gcmp_a, gcmp_b) steers the comparator's tail between the pairs' input devices.
xcmp xa xb vth cmp ibcmp gcmp_a gcmp_b awake awake_b avdd avss tdc_comparator
xlogic cmp swap_a swap_b gtop_a gtop_b gcmp_a gcmp_b track strobe_in cmp_on preset e1 e2 top_a top_b ptr_a strobe
+ status awake awake_b avdd avss cbsc_logic

* ramps and bias
xbias ibias ibc ibf ibcmp avdd avss bias_mirror
xcoarse vout e1 ibc avdd avss ramp_coarse
xfine vout e2 ibf avdd avss ramp_fine

* digit decisions
xhi bc vrp strobe hi avdd avss bit_comparator
xlo vrn bc strobe lo avdd avss bit_comparator

.ends cbsc_stage
