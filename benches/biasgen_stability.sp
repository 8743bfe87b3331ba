ibazo bias generator on the array's lines: charge kicks on each line, then a supply step
.param ib_refr=0.2n ib_amp=2n
.include benches/array_lines.spice

* Supply steps of 20 mV with 1 us edges come first, so that no kick is still settling under them.
.param supply_step=20m edge=1u
.param t_rise=0.3m t_fall=2.3m
* a kick of 2 mV on each line's far end, down and then up, 1 us wide
.param kick=2m kick_width=1u
.param t_down=4.3m t_up=6.3m t_stop=8.3m

Vdd vdd 0 PWL(0 {vdd} {t_rise} {vdd} {t_rise + edge} {vdd + supply_step}
+ {t_fall} {vdd + supply_step} {t_fall + edge} {vdd})
Vrefr_long refr_long 0 0

Xbiasgen vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff refr_long vdd 0 biasgen ib_refr={ib_refr} ib_amp={ib_amp}
Xlines vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff
+ vb_pr_far vb_sf_far vb_amp_far vb_cmp_far vb_refr_far vref_far von_far voff_far vdd 0 array_lines

* charge kicks into each far end
.param kick_pr={kick * array_pixels * (pixel_vb_pr + wire_per_pixel) / kick_width}
.param kick_sf={kick * array_pixels * (pixel_vb_sf + wire_per_pixel) / kick_width}
.param kick_amp={kick * array_pixels * (pixel_vb_amp + wire_per_pixel) / kick_width}
.param kick_cmp={kick * array_pixels * (pixel_vb_cmp + wire_per_pixel) / kick_width}
.param kick_refr={kick * array_pixels * (pixel_vb_refr + wire_per_pixel) / kick_width}
.param kick_ref={kick * array_pixels * (pixel_vref + wire_per_pixel) / kick_width}
.param kick_on={kick * array_pixels * (pixel_von + wire_per_pixel) / kick_width}
.param kick_off={kick * array_pixels * (pixel_voff + wire_per_pixel) / kick_width}
Ikick_pr vb_pr_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_pr} {t_down + kick_width} {kick_pr} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_pr} {t_up + kick_width} {-kick_pr} {t_up + kick_width + 10n} 0)
Ikick_sf vb_sf_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_sf} {t_down + kick_width} {kick_sf} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_sf} {t_up + kick_width} {-kick_sf} {t_up + kick_width + 10n} 0)
Ikick_amp vb_amp_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_amp} {t_down + kick_width} {kick_amp} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_amp} {t_up + kick_width} {-kick_amp} {t_up + kick_width + 10n} 0)
Ikick_cmp vb_cmp_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_cmp} {t_down + kick_width} {kick_cmp} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_cmp} {t_up + kick_width} {-kick_cmp} {t_up + kick_width + 10n} 0)
Ikick_refr vb_refr_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_refr} {t_down + kick_width} {kick_refr} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_refr} {t_up + kick_width} {-kick_refr} {t_up + kick_width + 10n} 0)
Ikick_ref vref_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_ref} {t_down + kick_width} {kick_ref} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_ref} {t_up + kick_width} {-kick_ref} {t_up + kick_width + 10n} 0)
Ikick_on von_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_on} {t_down + kick_width} {kick_on} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_on} {t_up + kick_width} {-kick_on} {t_up + kick_width + 10n} 0)
Ikick_off voff_far 0 PWL(0 0 {t_down} 0 {t_down + 10n} {kick_off} {t_down + kick_width} {kick_off} {t_down + kick_width + 10n} 0
+ {t_up} 0 {t_up + 10n} {-kick_off} {t_up + kick_width} {-kick_off} {t_up + kick_width + 10n} 0)

.save v(vdd) v(vb_pr_far) v(vb_sf_far) v(vb_amp_far) v(vb_cmp_far) v(vb_refr_far) v(vref_far) v(von_far) v(voff_far)
.save i(vdd)
.save v(xbiasgen.master_pr) v(xbiasgen.master_sf) v(xbiasgen.master_amp) v(xbiasgen.master_cmp) v(xbiasgen.master_refr)
+ v(xbiasgen.vref_level) v(xbiasgen.window_on) v(xbiasgen.window_off)

.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_rise={t_rise}
.csparam t_fall={t_fall}
.csparam t_stop={t_stop}

.control
set num_threads=1
tran 1u $&t_stop 0 2u
let t = time
* each line against the rail of its pixel devices' sources, the windows against vref
let line_pr = v(vb_pr_far) - v(vdd)
let line_sf = v(vb_sf_far)
let line_amp = v(vb_amp_far)
let line_cmp = v(vb_cmp_far)
let line_refr = v(vb_refr_far)
let line_ref = v(vref_far)
let line_on = v(von_far)
let line_off = v(voff_far)
let supply_pr = line_pr
let supply_sf = line_sf
let supply_amp = line_amp
let supply_cmp = line_cmp
let supply_refr = line_refr
let supply_ref = line_ref
let supply_on = v(von_far) - v(vref_far)
let supply_off = v(voff_far) - v(vref_far)
* the buffers' systematic offsets: each line against its master, each window against the string's own
let offset_pr = v(vb_pr_far) - v(xbiasgen.master_pr)
let offset_sf = v(vb_sf_far) - v(xbiasgen.master_sf)
let offset_amp = v(vb_amp_far) - v(xbiasgen.master_amp)
let offset_cmp = v(vb_cmp_far) - v(xbiasgen.master_cmp)
let offset_refr = v(vb_refr_far) - v(xbiasgen.master_refr)
let offset_ref = v(vref_far) - v(xbiasgen.vref_level)
let offset_on = supply_on - v(xbiasgen.window_on) + v(xbiasgen.vref_level)
let offset_off = supply_off - v(xbiasgen.window_off) + v(xbiasgen.vref_level)
let before_down = (t ge $&t_down - 50u) * (t le $&t_down)
let window_down = (t ge $&t_down) * (t le $&t_up)
let before_up = (t ge $&t_up - 50u) * (t le $&t_up)
let window_up = t ge $&t_up
let before_supply = t le $&t_rise
let window_supply = (t ge $&t_rise) * (t le $&t_down)
let after_rise = (t ge $&t_fall - 50u) * (t le $&t_fall)
let after_fall = (t ge $&t_down - 50u) * (t le $&t_down)
let power = -1e6 * mean(v(vdd) * i(vdd) * before_supply) / mean(before_supply)
echo "power_uw = $&power"
let overshoot = 0
let worst = 0
foreach name pr sf amp cmp refr ref on off
  let lv = line_$name
  * overshoot: the excursion past the settled level after the kick, over the kick's first deviation
  let base_down = mean(lv * before_down) / mean(before_down)
  let low = -vecmax(-(lv * window_down + 10 * (1 - window_down)))
  let over_down = vecmax((lv - base_down) * window_down) / (base_down - low)
  let base_up = mean(lv * before_up) / mean(before_up)
  let high = vecmax(lv * window_up - 10 * (1 - window_up))
  let over_up = vecmax((base_up - lv) * window_up) / (high - base_up)
  let line_over = 100 * max(max(over_down, over_up), 0)
  * supply step: the largest move from the level before the step, the level left 2 ms after each edge included
  let lv = supply_$name
  let base_supply = mean(lv * before_supply) / mean(before_supply)
  let move = 1000 * vecmax(abs(lv - base_supply) * window_supply)
  let shift_rise = 1000 * (mean(lv * after_rise) / mean(after_rise) - base_supply)
  let shift_fall = 1000 * (mean(lv * after_fall) / mean(after_fall) - base_supply)
  let settled = 1000 * base_supply
  let lv = offset_$name
  let offset = 1000 * mean(lv * before_supply) / mean(before_supply)
  if ((base_down - low) < 0.5m) | ((high - base_up) < 0.5m)
    echo "Error: line $name did not take its kick"
  end
  echo "overshoot_pct_$name = $&line_over"
  echo "level_mv_$name = $&settled"
  echo "offset_mv_$name = $&offset"
  echo "supply_step_mv_$name = $&move"
  echo "supply_shift_rise_mv_$name = $&shift_rise"
  echo "supply_shift_fall_mv_$name = $&shift_fall"
  let overshoot = max(overshoot, line_over)
end
echo "overshoot_pct = $&overshoot"
.endc
.end
