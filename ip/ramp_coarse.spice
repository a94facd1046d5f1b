* Coarse ramp current source
.subckt ramp_coarse out e1 ib avdd avss

* output cascode
xm1 x a avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ 19 uA near weak inversion, Vsd about 80 mV
xm2 out cg x avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16 mult=16 $ standard Vt keeps off leakage at pA, drops 10 % only 0.1 V below avdd

* bias leg, one sixteenth scale
xm3 xr a avdd avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of xm1
xm4 a vb xr avdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit of xm2

* Triode chain and diode set vb one drop below a. They are low-Vt devices, each in a well tied to its
* own source, because a standard-Vt diode or body effect here would pull ib below ground at 1.62 V.
xm5a t1 ib a a sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4 $ unit of the triode chain
xm5b t2 ib t1 t1 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4 $ unit of the triode chain
xm5c vb ib t2 t2 sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4 $ unit of the triode chain
xm6 ib ib vb vb sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=4 mult=4 $ Vsg about 0.45 V at 1.2 uA and 0 C

* cascode gate switch
xm7 cg e1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off state, cg to avdd in 1 ns
xm8 cg e1 vb avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls cg down from avdd
xm8p cg e1b vb avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ finishes the pull to vb where xm8 runs out of drive
xm9 e1b e1 avdd avdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xm10 e1b e1 avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* bias decoupling
xc1 vb avdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=4 mult=4 $ 2 pF
xc2 a avdd sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 m=4 mult=4 $ 2 pF

* When e1 rises, xc3 takes back the charge that the cascode gate draws from vb, so the source is at its
* current 10 ns after e1. The step moves to the falling edge, where vb has the idle time to recover.
xc3 vb e1b sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 $ 32 fF, the gate charge of xm2 over one supply swing

.ends ramp_coarse
