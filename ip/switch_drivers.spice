* CBSC switch drivers with break-before-make

.subckt switch_drivers track xfer_a xfer_b refp refn sel_in top_a top_b ptr_a preset
+ gvin_a gvin_a_p gload_a gload_a_p gxfer_a gxfer_a_p grefp_a_p gvcm_a gvcm_a_p grefn_a
+ gload_b gload_b_p gxfer_b gxfer_b_p grefp_b_p gvcm_b gvcm_b_p grefn_b
+ gtop_a_p gtop_b_p gcmp_a gcmp_b gbit_vin gbit_vin_p gbit_vout gbit_vout_p gpreset
+ swap_a swap_b gtop_a gtop_b avdd avss

* input buffers
xixfan xfer_a_n xfer_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xixfap xfer_a_n xfer_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xixfbn xfer_b_n xfer_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xixfbp xfer_b_n xfer_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xitrkn track_n track avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ four gate inputs
xitrkp track_n track avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xirefpn refp_n refp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xirefpp refp_n refp avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference select
* A newly selected reference is asserted a few tenths of a nanosecond late, after the
* pair whose transfer ends at the same edge has opened its reference switch. refp wins
* if both inputs are high.
xisrpn sel_refp refp_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisrpp sel_refp refp_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up, slow to select
xiscmp0 sel_vcm refp iscm_s avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-up, slow to select
xiscmp1 iscm_s refn avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiscmn0 sel_vcm refp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xiscmn1 sel_vcm refn avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisrnn0 sel_refn_n refn isrn_s avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-down, slow to select
xisrnn1 isrn_s refp_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisrnp0 sel_refn_n refn avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisrnp1 sel_refn_n refp_n avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate switches
xitopa0n gtop_a_p top_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 um pfet gate, about 10 fF
xitopa0p gtop_a_p top_a avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xitopa1n gtop_a gtop_a_p avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xitopa1p gtop_a gtop_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xitopb0n gtop_b_p top_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 3 um pfet gate, about 10 fF
xitopb0p gtop_b_p top_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xitopb1n gtop_b gtop_b_p avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xitopb1p gtop_b gtop_b_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* top-plate hold-off
* hold_* stays high until the top-plate gate has been low for at least 2 ns, and rises
* again at once when that gate rises. A pair leaving its load phase keeps its bottom
* plates on vout while hold is high, in case S comes after the clock edge.
xihoa0n ready_a gtop_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihoa0p ready_a gtop_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow pull-up, 2.7 ns at ff_hot
xihoa1n hold_a ready_a avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide, its input load sets the delay
xihoa1p hold_a ready_a avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xihob0n ready_b gtop_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihob0p ready_b gtop_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.42 l=4.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow pull-up, 2.7 ns at ff_hot
xihob1n hold_b ready_b avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ wide, its input load sets the delay
xihob1p hold_b ready_b avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pair A to vin
* Every switch group closes only once the groups that share a plate with it have opened,
* sensed at their gate nodes. Closing is slow and opening fast in each group gate.
* A closes to vin when idle or tracking.
xivina_n0 gvin_a track_n ivina_s0 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x 1 um nfet gates and the inverter
xivina_n1 ivina_s0 xfer_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xivina_n2 ivina_s0 xfer_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xivina_n3 gvin_a gload_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xivina_n4 gvin_a gxfer_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xivina_p0 ivina_s1 track_n avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow four-high make
xivina_p1 ivina_s2 xfer_a avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivina_p2 ivina_s1 xfer_b ivina_s2 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivina_p3 ivina_s3 gload_a ivina_s1 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xivina_p4 gvin_a gxfer_a ivina_s3 avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xovinan gvin_a_p gvin_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x 2 um pfet gates
xovinap gvin_a_p gvin_a avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* pair A to vout, wide
* Loads while xfer_b, and after xfer_a until hold_a falls.
xilda_n0 gload_a_p track_n ilda_s0 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow series make
xilda_n1 ilda_s0 xfer_b ilda_s1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilda_n2 ilda_s0 xfer_a ilda_s2 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilda_n3 ilda_s2 hold_a ilda_s1 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilda_n4 ilda_s1 gvin_a_p ilda_s3 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilda_n5 ilda_s3 gxfer_a_p avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilda_p0 gload_a_p track_n avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 12 um pfet gates, about 100 fF
xilda_p1 gload_a_p xfer_b ilda_s4 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xilda_p2 ilda_s4 xfer_a avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xilda_p3 ilda_s4 hold_a avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xilda_p4 gload_a_p gvin_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xilda_p5 gload_a_p gxfer_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoldan gload_a gload_a_p avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 x 8 um nfet gates
xoldap gload_a gload_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pair A transfer
* The group closes a few tenths of a nanosecond after the load or vin switches open,
* once the reference select has settled.
xienxap0 en_xa xfer_a_n ienxa_s0 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long four-high pull-up sets the make delay
xienxap1 ienxa_s0 track ienxa_s1 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xienxap2 ienxa_s1 gload_a ienxa_s2 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xienxap3 ienxa_s2 gvin_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xienxan0 en_xa xfer_a_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xienxan1 en_xa track avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xienxan2 en_xa gload_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xienxan3 en_xa gvin_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoxfapn gxfer_a_p en_xa avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 um pfet gate, about 25 fF
xoxfapp gxfer_a_p en_xa avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoxfann gxfer_a gxfer_a_p avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoxfanp gxfer_a gxfer_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xorpan0 grefp_a_p en_xa orpa_s avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um pfet gate
xorpan1 orpa_s sel_refp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorpap0 grefp_a_p en_xa avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorpap1 grefp_a_p sel_refp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xocman0 gvcm_a_p en_xa ocma_s avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 um pfet gate, about 45 fF
xocman1 ocma_s sel_vcm avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocmap0 gvcm_a_p en_xa avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocmap1 gvcm_a_p sel_vcm avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocmann gvcm_a gvcm_a_p avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xocmanp gvcm_a gvcm_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xornap0 grefn_a gxfer_a_p orna_s avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 um nfet gate
xornap1 orna_s sel_refn_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xornan0 grefn_a gxfer_a_p avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xornan1 grefn_a sel_refn_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pair B to vout, wide
* Loads unless xfer_b with hold_b low.
xildb_n0 gload_b_p xfer_b_n ildb_s0 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow series make
xildb_n1 gload_b_p hold_b ildb_s0 avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xildb_n2 ildb_s0 gxfer_b_p avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xildb_p0 gload_b_p xfer_b_n ildb_s1 avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x 12 um pfet gates, about 100 fF
xildb_p1 ildb_s1 hold_b avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xildb_p2 gload_b_p gxfer_b_p avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoldbn gload_b gload_b_p avss avss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 2 x 8 um nfet gates
xoldbp gload_b gload_b_p avdd avdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* pair B transfer
xienxbp0 en_xb xfer_b_n ienxb_s0 avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long pull-up sets the make delay
xienxbp1 ienxb_s0 gload_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xienxbn0 en_xb xfer_b_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xienxbn1 en_xb gload_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoxfbpn gxfer_b_p en_xb avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 um pfet gate, about 25 fF
xoxfbpp gxfer_b_p en_xb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoxfbnn gxfer_b gxfer_b_p avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoxfbnp gxfer_b gxfer_b_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xorpbn0 grefp_b_p en_xb orpb_s avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um pfet gate
xorpbn1 orpb_s sel_refp avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorpbp0 grefp_b_p en_xb avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xorpbp1 grefp_b_p sel_refp avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xocmbn0 gvcm_b_p en_xb ocmb_s avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 12 um pfet gate, about 45 fF
xocmbn1 ocmb_s sel_vcm avss avss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocmbp0 gvcm_b_p en_xb avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocmbp1 gvcm_b_p sel_vcm avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xocmbnn gvcm_b gvcm_b_p avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xocmbnp gvcm_b gvcm_b_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xornbp0 grefn_b gxfer_b_p ornb_s avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2 um nfet gate
xornbp1 ornb_s sel_refn_n avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xornbn0 grefn_b gxfer_b_p avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xornbn1 grefn_b sel_refn_n avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* role swap done
* Rises after the transfer group of one pair and the load switches of the other have closed.
xoswap0 swap_a gxfer_a_p oswa_s avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 80 fF of logic inputs
xoswap1 oswa_s gload_b_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoswan0 swap_a gxfer_a_p avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoswan1 swap_a gload_b_p avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoswbp0 swap_b gxfer_b_p oswb_s avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 80 fF of logic inputs
xoswbp1 oswb_s gload_a_p avdd avdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoswbn0 swap_b gxfer_b_p avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoswbn1 swap_b gload_a_p avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator tail select
* The pointer steers the comparator's tail current in its drain, so plain complementary drive
* serves: no plate is shared, and a short overlap only splits the tail for a moment.
xocpbn gcmp_b ptr_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 um nfet gate and the inverter
xocpbp gcmp_b ptr_a avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xocpan gcmp_a gcmp_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 4 um nfet gate
xocpap gcmp_a gcmp_b avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit comparator input select
xobtop0 gbit_vout sel_in obto_s avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long pull-up slows the make
xobtop1 obto_s gbit_vin avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobton0 gbit_vout sel_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobton1 gbit_vout gbit_vin avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobtopn gbit_vout_p gbit_vout avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobtopp gbit_vout_p gbit_vout avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobtin0 gbit_vin_p sel_in obti_s avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pull-down slows the make
xobtin1 obti_s gbit_vout_p avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobtip0 gbit_vin_p sel_in avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobtip1 gbit_vin_p gbit_vout_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobtinn gbit_vin gbit_vin_p avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xobtinp gbit_vin gbit_vin_p avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preset
xipren preset_n preset avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xiprep preset_n preset avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The preset gate rises through about 10 ns of RC, so vout falls over a few top-switch time
* constants and the new load pair's summing node, on its switch to vcm, stays well above ground.
* It falls at once, so the coarse ramp starts cleanly. With 30 ns the comparator at ss_cold was
* still recovering when the preset ended, and the transfer took its residue as below ground.
xopren gpreset preset_n avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 um nfet gate
xoprep gpreset_r preset_n avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpre gpreset_r gpreset avss sky130_fd_pr__res_high_po w=0.35 l=54 $ about 50 kOhm
xcpre gpreset avss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF

.ends switch_drivers
