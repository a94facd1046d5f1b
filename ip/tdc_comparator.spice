* Threshold-detection comparator of the CBSC stage
.subckt tdc_comparator inp inm out ib avdd avss

* bias mirror
xmb0 ib ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA reference, unit of every NMOS leg
xmb1 tail1 ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 uA tail
xmb2 pbias ib avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA into the PMOS reference
xmb3 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA reference
xmb4 tail2 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=6 mult=6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 6 uA
xmb5 tail3 ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA

* cascode bias
* The diode stands on the tail node, so the cascode gates follow the input common mode at every
* corner. Its 1 uA returns through the 40 uA tail and costs no supply current.
xmb6 vcasc pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA, unit of xmb3
xmcb vcasc vcasc tail1 avss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ strong inversion, 0.2 V above the cascodes' Vgs

* band-limiting preamp
xm1 drain1_p inp tail1 avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6  $ 42 um2, regular Vt for 0.52 mV sigma, weak inversion
xm2 drain1_m inm tail1 avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6  $ matched to xm1
xmc1 stage1_p vcasc drain1_p avss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ keeps the load's swing off xm1's Cgd, Vds of xm1 0.19 V at ss_cold
xmc2 stage1_m vcasc drain1_m avss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6  $ matched to xmc1
xm3 stage1_p stage1_p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 30 um2, gain 5, 0.39 mV of offset sigma
xm4 stage1_m stage1_m avdd avdd sky130_fd_pr__pfet_01v8_lvt w=10 l=3 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matched to xm3

* second stage
xm7 stage2_p stage1_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 3 uA, weak inversion, 24 um2 for 0.45 mV of offset sigma
xm8 stage2_m stage1_m tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ matched to xm7
xm9 stage2_p stage2_p avss avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long diode, twice the width for matching
xm10 stage2_m stage2_m avss avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ matched to xm9

* third stage
xm11 mirror stage2_m tail3 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA, 8 um2 for matching
xm12 stage3 stage2_p tail3 avss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm11
xm13 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 8 um2, W/L kept, for matching
xm14 stage3 mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm13

* level detector and logic output
xm15 level stage3 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of xm14, trips at the balance point
xm16 level ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA pull-down
xm17 level_b level avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 level_b level avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm19 out level_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives about 10 fF
xm20 out level_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends tdc_comparator
