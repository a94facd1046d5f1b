* comparator_noise: input-referred noise of tdc_comparator at its balance point, an estimate from .noise

* supply, bias and threshold
vavdd avdd 0 {vdd}
iib avdd ib 2u
vth_src vth_s 0 0.903
rth vth_s inm 100

* summing-node input and comparator
vinp inp 0 dc 0.903 ac 1
xcmp inp inm out ib avdd 0 tdc_comparator
cload out 0 10f  $ the logic gates that read the comparator, about 10 fF

* The output is the second stage's differential output (stage2_p, stage2_m), the last node that stays
* linear at the balance point. It counts the second stage's own noise above the preamp's pole, so the
* figure is higher than one read at the preamp alone.
.control
* balance point from a DC sweep
dc vinp 0.86 0.96 20u
let error = v(xcmp.stage3) - v(xcmp.mirror)
let sweep = v(inp)
let points = length(error)
let balance = 0
let k = 1
while k < points
  if error[k] le 0
    if error[k-1] gt 0
      let balance = sweep[k-1] + (sweep[k] - sweep[k-1]) * error[k-1] / (error[k-1] - error[k])
    end
    break
  end
  let k = k + 1
end

* noise at the balance point
if balance gt 0
  alter vinp dc = balance
  let input_noise_uv = 0
  noise v(xcmp.stage2_p, xcmp.stage2_m) vinp dec 20 1k 100meg
  let input_noise_uv = 1e6 * inoise_total
  if input_noise_uv gt 0
    echo "input_noise_uv = $&input_noise_uv"
  end
end
.endc
.end
