* CBSC transfer sequencer: preset one-shots, crossing latches, top-plate latches, strobe and status

.subckt cbsc_logic cmp swap_a swap_b gtop_a gtop_b gcmp_a gcmp_b track strobe_in cmp_on preset e1 e2 top_a top_b
+ ptr_a strobe status awake awake_b avdd avss

* filtered logic supply
* The gates run from vdd_logic, an RC-filtered copy of avdd, with their n-well on it: the logic shares
* the rail with a radio's digital logic, and the filter keeps its switching off the analog supply.
xrsup vdd_logic avss avdd avdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ about 480 Ohm at tt, 420 to 620 over corners
xdecap avss vdd_logic avss avss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 10 pF of gate, 5 ns with the series device

* preset one-shot of pair A
* Each starved pull-down is one long device. The middle node of a two-device stack floated and
* followed every edge of its gate, and the solver spent about 20 steps a transfer on it.
xslowap slow_a swap_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast reset when the transfer ends
xslowan slow_a swap_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ starved pull-down, 40 ns at tt
xslowac avss slow_a avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 150 fF timing capacitor
xlateap late_a slow_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatean late_a slow_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlyap early_a late_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearlyan early_a late_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset one-shot of pair B
xslowbp slow_b swap_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast reset when the transfer ends
xslowbn slow_b swap_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ starved pull-down, 40 ns at tt
xslowbc avss slow_b avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 150 fF timing capacitor
xlatebp late_b slow_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatebn late_b slow_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xearlybp early_b late_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xearlybn early_b late_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* preset while a new transfer is early and the load pair's top plate is closed, run once it is late
* The top-plate gate holds the preset back until the new load pair's summing node has its switch to
* vcm, which then limits how far that node follows vout down.
xpren1 preset_b swap_a pre_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren2 pre_m1 early_a pre_m4 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren3 pre_m4 gtop_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren4 preset_b swap_b pre_m2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren5 pre_m2 early_b pre_m5 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpren6 pre_m5 gtop_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xprep1 pre_m3 swap_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprep2 pre_m3 early_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprep3 pre_m3 gtop_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprep4 preset_b swap_b pre_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprep5 preset_b early_b pre_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xprep6 preset_b gtop_a pre_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpreop preset preset_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpreon preset preset_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn1 run_b swap_a run_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn2 run_m1 late_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn3 run_b swap_b run_m2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn4 run_m2 late_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunp1 run_m3 swap_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrunp2 run_m3 late_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrunp3 run_b swap_b run_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrunp4 run_b late_b run_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrunp run run_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrunn run run_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactn1 act_b swap_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactn2 act_b swap_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xactp1 act_m swap_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xactp2 act_b swap_b act_m vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* first crossing, held until the run ends
* Enable devices sit next to the rail in every latch stack, so no internal node floats beside a
* feedback device; a floating one let a solver step settle the latch in its other state.
xc1n1 c1_m run avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n2 c1_b cmp c1_m avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n3 c1_b c1 c1_m avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p1 c1_b run vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1p2 c1_m2 cmp vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc1p3 c1_b c1 c1_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xc1p c1 c1_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xc1n c1 c1_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpbp cmp_b cmp vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcmpbn cmp_b cmp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator level when the preset ends; high means a target below ground
xlowp1 low_m1 cmp vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlowp2 low_qb run low_m1 vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlown1 low_qb run_b low_m2 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlown2 low_m2 cmp avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowp3 low_m3 low_q vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlowp4 low_qb run_b low_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlown3 low_qb run low_m4 avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlown4 low_m4 low_q avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowqp low_q low_qb vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlowqn low_q low_qb avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second crossing (S), or at once for a target below ground
xsn1 s_m1 run avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsn2 s_b c1 s_m2 avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsn3 s_m2 cmp_b s_m1 avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xsn4 s_b low_q s_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn5 s_b s s_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp1 s_b run vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 s_m3 c1 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsp3 s_m3 cmp_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsp4 s_m4 low_q s_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsp5 s_b s s_m4 vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsp s s_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn s s_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ramp enables and coarse timeout status
xe1n1 e1 act_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives the coarse ramp switch
xe1n2 e1 c1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe1p1 e1_m act_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xe1p2 e1 c1 e1_m vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xe1bp e1_b e1 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe1bn e1_b e1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop status e1_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ inverter ahead of the status bridge
xston status e1_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xe2n1 e2_b run e2_m1 avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xe2n2 e2_m1 c1 e2_m2 avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xe2n3 e2_m2 s_b avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xe2p1 e2_b run vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2p2 e2_b c1 vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2p3 e2_b s_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xe2op e2 e2_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the fine ramp switch
xe2on e2 e2_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* top-plate gate of pair A: closed in its load phase until S, and until the comparator has
* joined it and settled, so the comparator's input charge is part of what the pair samples
xlatan1 lat_a_b s lata_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatan2 lata_m1 late_b lata_m2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatan3 lata_m2 swap_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatap1 lat_a_b s vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatap2 lat_a_b late_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatap3 lat_a_b swap_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatap lat_a lat_a_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatan lat_a lat_a_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator on pair A for about 35 ns at tt before its top plate may open
xcrdap cslow_a gcmp_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast reset when the comparator leaves
xcrdan cslow_a gcmp_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ starved pull-down
xcrdac cslow_a avss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66  $ 150 fF timing capacitor
xcrda1p cready_a cslow_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrda1n cready_a cslow_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrda2p cwait_a cready_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrda2n cwait_a cready_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtopan1 top_a_b track avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtopan2 topa_m1 swap_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopan3 top_a_b lat_a_b topa_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopan4 top_a_b cwait_a topa_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopap1 topa_m2 track vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtopap2 top_a_b swap_b topa_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtopap3 topa_m3 lat_a_b topa_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtopap4 top_a_b cwait_a topa_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtopaop top_a top_a_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopaon top_a top_a_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* top-plate gate of pair B: closed in its load phase until S, and until the comparator has
* joined it and settled, so the comparator's input charge is part of what the pair samples
xlatbn1 lat_b_b s latb_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbn2 latb_m1 late_a latb_m2 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbn3 latb_m2 swap_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbp1 lat_b_b s vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbp2 lat_b_b late_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbp3 lat_b_b swap_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbp lat_b lat_b_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatbn lat_b lat_b_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator on pair B for about 35 ns at tt before its top plate may open
xcrdbp cslow_b gcmp_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ fast reset when the comparator leaves
xcrdbn cslow_b gcmp_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=12 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ starved pull-down
xcrdbc cslow_b avss sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66  $ 150 fF timing capacitor
xcrdb1p cready_b cslow_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrdb1n cready_b cslow_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcrdb2p cwait_b cready_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcrdb2n cwait_b cready_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xtopbn1 topb_m1 swap_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopbn2 top_b_b lat_b_b topb_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopbn3 top_b_b cwait_b topb_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopbp1 top_b_b swap_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopbp2 topb_m2 lat_b_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtopbp3 top_b_b cwait_b topb_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtopbop top_b top_b_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtopbon top_b top_b_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* comparator pointer: to A while tracking or in its preset, to the load pair once it is latched
xptbn1 ptr_b track avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptbn2 ptr_b lat_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptbn3 ptr_b swap_a ptb_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptbn4 ptb_m1 early_a avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptbn5 ptr_b ptr_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptbp1 ptb_m2 track vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xptbp2 ptb_m3 lat_a ptb_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xptbp3 ptb_m4 swap_a ptb_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xptbp4 ptb_m4 early_a ptb_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xptbp5 ptr_b ptr_a ptb_m4 vdd_logic sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xptan1 ptr_a lat_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptan2 ptr_a swap_b pta_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptan3 pta_m1 early_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xptan4 ptr_a ptr_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xptap1 pta_m2 lat_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xptap2 pta_m3 swap_b pta_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xptap3 pta_m3 early_b pta_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xptap4 ptr_a ptr_b pta_m3 vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* bit-comparator strobe once the load pair's top plate is open, or the first-digit strobe
xopn1 tops_open gtop_a avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopn2 tops_open gtop_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopp1 op_m gtop_a vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xopp2 tops_open gtop_b op_m vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstn1 strobe_b strobe_in avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstn2 strobe_b s st_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstn3 st_m1 tops_open avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstp1 st_m2 strobe_in vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstp2 strobe_b s st_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstp3 strobe_b tops_open st_m2 vdd_logic sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xstd1p strobe_mid strobe_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ two more gate delays after the top plate opens
xstd1n strobe_mid strobe_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstd2p strobe_late_b strobe_mid vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstd2n strobe_late_b strobe_mid avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsto2p strobe strobe_late_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ drives both bit comparators
xsto2n strobe strobe_late_b avss avss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* comparator power-down
* The strobe holds from the load pair's top plate opening until the swap that ends the run, so the
* comparator sleeps while no summing node it reads can sample or be decided. cmp_on from the
* controller adds clock 0, and both wake the comparator before any preset or the clock-2 edge.
xawn1 awake_b cmp_on aw_m1 avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xawn2 aw_m1 strobe_late_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xawp1 awake_b cmp_on vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xawp2 awake_b strobe_late_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xawop awake awake_b vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the comparator's switches
xawon awake awake_b avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch node loading
* Linear capacitors on the latch nodes keep a long solver step from settling a latch in its other
* state while the comparator switches. At Gear trtol 1 with KLU the S latch set itself in one 1 ns
* step as the fine crossing began, with 25 fF on its nodes; 100 fF holds it.
xhold_c1 c1 avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ 50 fF, more delays the coarse stop
xhold_c1_b c1_b avss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xhold_s s avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF
xhold_s_b s_b avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* The comparator pointer settled on the wrong pair in one 5 ns step at ff_hot with 25 fF (extracted
* core, trtol 1 with KLU); 100 fF holds it too.
xhold_ptr_a ptr_a avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7  $ 100 fF
xhold_ptr_b ptr_b avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhold_low_q low_q avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xhold_low_qb low_qb avss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.ends cbsc_logic
