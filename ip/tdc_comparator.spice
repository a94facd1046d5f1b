* Threshold-detection comparator of the CBSC stage
.subckt tdc_comparator in_a in_b inm out ib sel_a sel_b on on_b avdd avss

* bias mirror
xmb0 ib ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA reference, unit of every NMOS leg
xmb1 tail_mirror ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=25 mult=25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 50 uA tail
xmb2 pbias ib avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA into the PMOS reference
xmb3 pbias pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 uA reference
xmb4 tail2_mirror pbias avdd avdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 nf=1 m=12 mult=12 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 12 uA, halves the second stage's noise power
xmb5 tail3_mirror ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4 uA
* The bleed reference runs at 4 uA so that pbleed recovers within the preset from the bleed sources'
* channel charge, which moves it when they enter and leave triode around a power-down.
xmb6 pbleed ib avss avss sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 4 uA into the bleed reference
xmb7 pbleed pbleed avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA a unit, as in the bleed sources
* The bleed sources' channel charge kicks pbleed when they leave triode at a wake-up. 2 pF to avdd
* holds their gate-source voltage against it; it slows the recovery, but the kick shrinks more.
xcpb pbleed avdd sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7  $ 2 pF, 30 mV kick instead of 55 mV

* Every tail mirrors ib, so a swing on ib moves all stages at once. 2 pF holds it still and filters
* the bias noise, which the floating summing node turns into input noise through xm1a's gate: the
* tail noise moves the pair's source, and only the vth side is held.
xcib ib avss sky130_fd_pr__cap_mim_m3_1 w=31.7 l=31.7  $ 2 pF, 1.5 uV less at ff_hot than 1 pF

* power-down and tail steering
* Each switch sits in the drain of a mirror, so no bias is held on a node that can start empty, and
* the tail switches add no noise at the inputs. The reference legs above stay on.
xon1 tail_on on tail_mirror avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 50 uA, about 10 mV
xsel_a tail_a sel_a tail_on avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail to pair A's input
xsel_b tail_b sel_b tail_on avss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail to pair B's input
xon2 tail2 on_b tail2_mirror avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon3 tail3 on tail3_mirror avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* While down, stage3 is held high so that the output reads not crossed and the level leg is off.
xhold stage3 on avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* band-limiting preamp, one input device a summing node
* The drains of both pairs are in parallel. The pair without tail current is off, so the summing node
* needs no select switch in its path.
xm1a stage1_p in_a tail_a avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=4 ad=20.3 as=30.45 pd=142.32 ps=213.48  $ 42 um2, weak inversion, regular Vt for 0.52 mV sigma; four fingers halve the drain junction on stage1
xm2a stage1_m inm tail_a avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=4 ad=20.3 as=30.45 pd=142.32 ps=213.48  $ matched to xm1a
xm1b stage1_p in_b tail_b avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=4 ad=20.3 as=30.45 pd=142.32 ps=213.48  $ as pair A
xm2b stage1_m inm tail_b avss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=4 ad=20.3 as=30.45 pd=142.32 ps=213.48  $ matched to xm1b
* Plain diode loads, without the cross-coupled pair: its gain put a lagging Miller term on xm1's Cgd,
* which peaked the floating summing node near 50 MHz.
* Regular-Vt bleed sources carry 14 of each side's 25 uA, so the diodes run at 11 uA and the stage
* gains about 9. The diodes' low overdrive holds stage1 high enough for xm7 and xm8 to stay saturated
* at 1.62 V and 85 C, so the second stage keeps its gain there and the third stage's noise stays small.
* Regular Vt matches 2.4 times better than low Vt for the area. While the comparator is down the bleeds
* pull stage1 to avdd and carry no current.
xm3 stage1_p stage1_p avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ 11 uA, 0.39 V overdrive at tt
xm4 stage1_m stage1_m avdd avdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1.5 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18  $ matched to xm3
xm5 stage1_p pbleed avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 14 uA, 224 um2
xm6 stage1_m pbleed avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 m=14 mult=14 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matched to xm5
* The preset drives one side of the pair off, and its bleed would pull that stage1 node to avdd, to be
* slewed back before each crossing. Anti-parallel diodes between the two nodes hold them within 0.6 to
* 0.9 V of each other, and carry no current at the balance point.
xcl1 stage1_m stage1_m stage1_p avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts from stage1_p
xcl2 stage1_p stage1_p stage1_m avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts from stage1_m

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
xm16 level ib avss avss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2 uA pull-down, idle while stage3 is high
xm17 level_b level avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm18 level_b level avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm19 out level_b avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives about 10 fF
xm20 out level_b avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends tdc_comparator
