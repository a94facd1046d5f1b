* supply, references and bias current through their source impedances
* The deck sets ripple_amp, ripple_delay and ripple_phase before including this file.

vavdd avdd_src 0 dc {vdd} sin({vdd} {ripple_amp} 1e6 {ripple_delay} 0 {ripple_phase})
ravdd avdd_src avdd 1

vrefp_src vrefp_s 0 1.4
rrefp vrefp_s vrefp 100
vrefn_src vrefn_s 0 0.4
rrefn vrefn_s vrefn 100
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 100
vth_src vth_s 0 0.9004
rth vth_s vth 100
vrp_src vrp_s 0 1.025
rrp vrp_s vrp 10k
vrn_src vrn_s 0 0.775
rrn vrn_s vrn 10k
iibias 0 ibias 2u

