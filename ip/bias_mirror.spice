* Bias current mirror
.subckt bias_mirror ibias ibc ibf ibcmp avdd avss

* nmos mirror, 0.4 uA a unit
xm1 ibias ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 $ takes the 2 uA from the bench
xm2 ibc ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 $ 1.2 uA, holds within 5 % down to 0.15 V at 0 C
xm3 pg ibias avss avss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5 $ 2 uA into the pmos mirror

* pmos mirror, 0.5 uA a unit
xm4 pg pg avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ diode, 2 uA
xm5 ibf pg avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.5 uA with 0.3 V of headroom at 1.62 V
xm6 ibcmp pg avdd avdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4 mult=4 $ 2 uA

.ends bias_mirror
