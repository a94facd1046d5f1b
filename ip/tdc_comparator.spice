* Threshold-detection comparator of the CBSC stage
.subckt tdc_comparator inp inm out ib avdd avss

* bias mirror
xmb0 ib ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA reference, unit of every NMOS leg
xmb1 tail1 ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=20 mult=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 40 uA tail
xmb2 pbias ib avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA into the PMOS reference
xmb3 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA reference
xmb4 tail2 pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 uA, halves the second stage's noise power
xmb5 tail3 ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA
xmb6 pbleed ib avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA into the bleed reference
xmb7 pbleed pbleed avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ unit of the bleed sources

* Every tail mirrors ib, so a swing on ib moves all stages at once. 1 pF holds it still, which
* lowered the input's peak near 45 MHz and cut the bias noise.
xcib ib avss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* band-limiting preamp
xm1 stage1_p inp tail1 avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6  $ 42 um2, weak inversion, regular Vt for 0.52 mV sigma
xm2 stage1_m inm tail1 avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=1 ad=40.6 as=40.6 pd=280.6 ps=280.6  $ matched to xm1
* Plain diode loads, without the cross-coupled pair: its gain put a lagging Miller term on xm1's Cgd,
* which peaked the floating summing node near 50 MHz.
* Regular-Vt bleed sources carry half of each side's current, so the diodes run at 10 uA and the
* stage gains about 8. Regular Vt matches 2.4 times better than low Vt for the area.
xm3 stage1_p stage1_p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10 uA, stage1 0.65 V at ss_cold
xm4 stage1_m stage1_m avdd avdd sky130_fd_pr__pfet_01v8_lvt w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ matched to xm3
xm5 stage1_p pbleed avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA, 160 um2
xm6 stage1_m pbleed avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 m=10 mult=10 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm5

* second stage
xm7 stage2_p stage1_p tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 6 uA, weak inversion
xm8 stage2_m stage1_m tail2 tail2 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm9 stage2_p stage2_p avss avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long diode, gain 3.5, 6 uA at the former density
xm10 stage2_m stage2_m avss avss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* third stage
xm11 mirror stage2_m tail3 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA
xm12 stage3 stage2_p tail3 avss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm13 mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ small gate load on stage3
xm14 stage3 mirror avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* level detector and logic output
xm15 level stage3 avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copy of xm14, trips at the balance point
xm16 level ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA pull-down
xm17 level_b level avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 level_b level avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm19 out level_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives about 10 fF
xm20 out level_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends tdc_comparator
