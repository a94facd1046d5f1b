* CBSC stage capacitor pairs and switches

.subckt cbsc_core vin vout vrefp vrefn vcm xa xb bc
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ gtop_a gtop_b avdd avss

* pair A, C1
xc1a1 xa b1a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1a2 xa b1a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1a3 xa b1a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1a4 xa b1a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pair A, C2
xc2a1 xa b2a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2a2 xa b2a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2a3 xa b2a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2a4 xa b2a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pair B, C1
xc1b1 xb b1b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1b2 xb b1b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1b3 xb b1b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1b4 xb b1b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* pair B, C2
xc2b1 xb b2b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2b2 xb b2b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2b3 xb b2b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2b4 xb b2b sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* top plates to vcm
* Their charge injection is a residue offset, so A and B use identical switches.
xtop_an xa gtop_a vcm avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ injection nearly cancels the pfet
xtop_ap xa gtop_a_p vcm avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.6 kOhm tt, 7.5 kOhm ss at vcm
xtop_bn xb gtop_b vcm avss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ injection nearly cancels the pfet
xtop_bp xb gtop_b_p vcm avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.6 kOhm tt, 7.5 kOhm ss at vcm

* pair A bottom plates to vin
xvin_1an b1a gvin_a vin avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks 400 fF in a few ns
xvin_1ap b1a gvin_a_p vin avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xvin_2an b2a gvin_a vin avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks 400 fF in a few ns
xvin_2ap b2a gvin_a_p vin avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load switches, pair A
xld_1an vout gload_a b1a avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low half of the range
xld_1ap vout gload_a_p b1a avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ at most 1.45 kOhm at 0.9 V, ss_cold
xld_2an vout gload_a b2a avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low half of the range
xld_2ap vout gload_a_p b2a avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ at most 1.45 kOhm at 0.9 V, ss_cold

* transfer switch, pair A
* Sized so that its R times C (C1 in series with C2 and the summing-node load) equals a
* load switch with its 400 fF plate, which makes the two switch drops cancel at every vout.
xxf_an vout gxfer_a b1a avss sky130_fd_pr__nfet_01v8_lvt w=4.64 l=0.15 nf=2 ad=0.6728 as=1.3456 pd=5.22 ps=10.44 $ 0.58 of a load switch
xxf_ap vout gxfer_a_p b1a avdd sky130_fd_pr__pfet_01v8_lvt w=6.96 l=0.35 nf=2 ad=1.0092 as=2.0184 pd=7.54 ps=15.08 $ 0.58 of a load switch

* pair A C2 to references
xrp_ap b2a grefp_a_p vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 kOhm at 1.4 V, ss_cold
xcm_an b2a gvcm_a vcm avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_ap b2a gvcm_a_p vcm avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1.6 kOhm at 0.9 V, ss_cold
xrn_an b2a grefn_a vrefn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 kOhm at 0.4 V, ss_cold

* load switches, pair B
xld_1bn vout gload_b b1b avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low half of the range
xld_1bp vout gload_b_p b1b avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ at most 1.45 kOhm at 0.9 V, ss_cold
xld_2bn vout gload_b b2b avss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ low half of the range
xld_2bp vout gload_b_p b2b avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ at most 1.45 kOhm at 0.9 V, ss_cold

* transfer switch, pair B
xxf_bn vout gxfer_b b1b avss sky130_fd_pr__nfet_01v8_lvt w=4.64 l=0.15 nf=2 ad=0.6728 as=1.3456 pd=5.22 ps=10.44 $ 0.58 of a load switch
xxf_bp vout gxfer_b_p b1b avdd sky130_fd_pr__pfet_01v8_lvt w=6.96 l=0.35 nf=2 ad=1.0092 as=2.0184 pd=7.54 ps=15.08 $ 0.58 of a load switch

* pair B C2 to references
xrp_bp b2b grefp_b_p vrefp avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.5 kOhm at 1.4 V, ss_cold
xcm_bn b2b gvcm_b vcm avss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcm_bp b2b gvcm_b_p vcm avdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 1.6 kOhm at 0.9 V, ss_cold
xrn_bn b2b grefn_b vrefn avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 kOhm at 0.4 V, ss_cold

* bit comparator input select
xbit_in bc gbit_vin vin avss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ signal only, small kick
xbit_ip bc gbit_vin_p vin avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit_on vout gbit_vout bc avss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ signal only, small kick
xbit_op vout gbit_vout_p bc avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset
* Regular Vt keeps its leakage off vout at 85 C.
xpre vout gpreset avss avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 220 Ohm at ss, 19 uA leaves 4 mV

.ends cbsc_core
