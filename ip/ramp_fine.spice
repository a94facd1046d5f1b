* Fine ramp current sink
.subckt ramp_fine out e2 ib avdd avss

* output cascode
xm1 x a avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA, saturated at Vds about 0.17 V
xm2 out cg x avss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate for fast turn-on and 1.5 mV of injection, Rout about 1 Gohm

* bias leg, full scale
xm3 xr a avss avss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of xm1
xm4 a vb xr avss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica of xm2

* triode chain and diode
xm5a t1 ib a avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the triode chain
xm5b t2 ib t1 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the triode chain
xm5c t3 ib t2 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the triode chain
xm5d vb ib t3 avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit of the triode chain
xm6 ib ib vb avss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ keeps ib below 1.3 V at 1.62 V

* cascode gate switch
xm7 cg e2b avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ off state, cg to avss
xm8 cg e2 vb avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes vb with about 1 V of drive
xm9 e2b e2 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xm10 e2b e2 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* bias decoupling
xc1 vb avss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=4 mult=4 $ 2 pF
xc2 a avss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* xc3 gives vb the charge that the cascode gate takes when e2 rises, so the sink is within 0.5 % of its
* current 20 ns after e2. The step moves to the falling edge, where vb has the idle time to recover.
xc3 vb e2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9 fF, the gate charge of xm2 over one supply swing

.ends ramp_fine
