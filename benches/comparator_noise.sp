* comparator_noise: input-referred noise of tdc_comparator at its balance point, an estimate from .noise

* supply, bias and references through their source impedances
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 1
iibias 0 ibias 2u
xbias ibias ibc ibf ibcmp avdd 0 bias_mirror
rbc ibc avdd 100k
rbf ibf 0 100k
vth_src vth_s 0 0.902
rth vth_s vth 100
vcm_src vcm_s 0 0.9
rcm vcm_s vcm 100

* summing node of a transfer: C1 to vout, which the load pair holds to vcm, and C2 on its reference
* The AC input is the reference behind C2. The noiseless 1 GOhm legs only set the DC levels of the
* two floating nodes; their corners lie below 300 Hz.
vref_src ref_s 0 dc 0.9 ac 1
rref ref_s ref 100
xc2_1 sum ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2_2 sum ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2_3 sum ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc2_4 sum ref sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1_1 sum vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1_2 sum vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1_3 sum vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xc1_4 sum vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_1 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_2 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_3 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_4 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_5 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_6 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_7 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xload_8 vcm vout sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
vsum_src sum_s 0 0.903
rsum sum_s sum 1e9 noisy=0
rvout vcm vout 1e9 noisy=0

* copy of the core's top-plate switch (open), and the wire estimate of xa
xtop_n sum 0 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xtop_p sum avdd vcm avdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_sum sum 0 25f

* comparator with its tail on pair A and pair B's summing node on vcm, and the logic that reads it,
* held in the tracking phase
xcmp sum vcm vth cmp ibcmp avdd 0 avdd 0 avdd 0 tdc_comparator
xlogic cmp 0 0 avdd avdd avdd 0 avdd 0 avdd preset e1 e2 top_a top_b ptr_a strobe status awake awake_b
+ avdd 0 cbsc_logic

* The output is the third stage's output (stage3), the comparator's last analog node, which is linear
* at the balance point, so the noise of every stage counts. The noise is referred to the comparator's
* input node (sum) by the AC transfer from the reference to that node.
.control
* balance point by secant and bisection steps on operating points
* A DC sweep through the logic's latches needed gmin stepping at every point, six minutes at tt. Each
* op starts a new plot, so the search keeps its state in shell variables.
set low = 0.893
set high = 0.913
alter vsum_src dc = $low
op
let error = v(xcmp.stage3) - v(xcmp.mirror)
set error_low = "$&error"
alter vsum_src dc = $high
op
let error = v(xcmp.stage3) - v(xcmp.mirror)
set error_high = "$&error"
set bisect = 0
let bracket = $error_low * $error_high
set bracketed = 0
if bracket lt 0
  set bracketed = 1
end
if $bracketed eq 1
  repeat 40
    let trial = $low + ($high - $low) * $error_low / ($error_low - $error_high)
    if $bisect eq 1
      let trial = ($low + $high) / 2
    end
    set trial = "$&trial"
    let flip = 1 - $bisect
    set bisect = "$&flip"
    alter vsum_src dc = $trial
    op
    let error = v(xcmp.stage3) - v(xcmp.mirror)
    let same_side = error * $error_low
    if same_side gt 0
      set low = $trial
      set error_low = "$&error"
    else
      set high = $trial
      set error_high = "$&error"
    end
    let width = $high - $low
    if width lt 0.5e-6
      break
    end
  end
end
let balance = 0
if $bracketed eq 1
  let balance = ($low + $high) / 2
end
echo "balance point $&balance V"

* noise at the balance point, referred from the reference to the summing node
if balance gt 0
  alter vsum_src dc = balance
  noise v(xcmp.stage3) vref_src dec 20 1k 100meg
  let source_noise_uv = 1e6 * inoise_total
  set noise_plot = $curplot
  ac dec 20 1k 100meg
  let gain = mag(v(sum))
  let gain_at_1mhz = gain[60]
  set ac_plot = $curplot
  setplot previous
  setplot previous
  let density = inoise_spectrum * {$ac_plot}.gain
  let points = real(frequency)
  let count = length(points)
  let power = density * density
  let lower = power[0,count-2]
  let upper = power[1,count-1]
  let width = points[1,count-1] - points[0,count-2]
  let total = mean(0.5 * (lower + upper) * width) * (count - 1)
  let input_noise_uv = 1e6 * sqrt(total)
  let source_noise_uv = {$noise_plot}.source_noise_uv
  let gain_at_1mhz = {$ac_plot}.gain_at_1mhz
  echo "summing_node_gain = $&gain_at_1mhz"
  echo "reference_noise_uv = $&source_noise_uv"
  if input_noise_uv gt 0
    echo "input_noise_uv = $&input_noise_uv"
  end
end
rusage totiter
.endc
.end
