ibazo photoreceptor stability on small photocurrent steps
.param iph=100p
.param contrast_step={ln(1.05)}
.param edge=1u
* 2 ms at 10 pA is about 13 slow time constants, and the slow pole scales with iph
.param tset={2e-14 / iph}
.param tup={tset}
.param tdown={2 * tset}
.param tend={3 * tset}
Vdd vdd 0 {vdd}
.include benches/photodiode.spice
.include benches/biases.spice
.include cells/masters.spice
Vcontrast contrast 0 PWL(0 0 {tup} 0 {tup + edge} {contrast_step} {tdown} {contrast_step} {tdown + edge} 0)
Ipr vb_pr 0 {ib_pr}
Isf vdd vb_sf {ib_sf}
* the other masters idle
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters
Xpr pd vpr vb_pr vdd 0 photoreceptor
Xsf vpr vsf vb_sf vdd 0 follower
Cload vsf 0 520f
.save v(vpr)
.csparam tup={tup}
.csparam tdown={tdown}
.csparam tend={tend}
.csparam tmax={tset / 1000}
.control
set num_threads=1
* a 5% step moves vpr by about 2 mV
option reltol=1e-6
tran $&tmax $&tend 0 $&tmax
let t = time
let vpr = v(vpr)
let settled_before = (t ge 0.9 * $&tup) * (t le $&tup)
let settled_high = (t ge 0.9 * $&tdown) * (t le $&tdown)
let settled_after = t ge 0.9 * $&tend
let window_up = (t ge $&tup) * (t le $&tdown)
let window_down = t ge $&tdown
let v_before = mean(vpr * settled_before) / mean(settled_before)
let v_high = mean(vpr * settled_high) / mean(settled_high)
let v_after = mean(vpr * settled_after) / mean(settled_after)
let v_peak = vecmax(vpr * window_up - 10 * (1 - window_up))
let v_trough = -vecmax(-vpr * window_down - 10 * (1 - window_down))
let step_up = v_high - v_before
let step_down = v_high - v_after
let over_up = (v_peak - v_high) / step_up
let over_down = (v_after - v_trough) / step_down
let overshoot = 100 * max(max(over_up, over_down), 0)
if (step_up < 0.5m) | (step_down < 0.5m)
  echo "Error: vpr did not follow the photocurrent step"
else
  echo "overshoot_pct = $&overshoot"
end
.endc
.end
