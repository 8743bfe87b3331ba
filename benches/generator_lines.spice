* prints what the generator's lines give a pixel's unit devices and what vref and the windows are, as means
* from t_lines_start to t_lines_end; needs benches/line_sense.spice
.save v(vref) v(von) v(voff) i(vsense_pr) i(vsense_sf) i(vsense_amp) i(vsense_cmp) i(vsense_refr)

.control
let line_ib_pr_na = 1e9 * i(vsense_pr)
let line_ib_sf_na = 1e9 * i(vsense_sf)
let line_ib_amp_na = 1e9 * i(vsense_amp)
let line_ib_cmp_na = 1e9 * i(vsense_cmp)
let line_ib_refr_na = 1e9 * i(vsense_refr)
let line_vref_v = v(vref)
let line_window_on_mv = 1e3 * (v(vref) - v(von))
let line_window_off_mv = 1e3 * (v(voff) - v(vref))
foreach figure ib_pr_na ib_sf_na ib_amp_na ib_cmp_na ib_refr_na vref_v window_on_mv window_off_mv
  meas tran generator_$figure avg line_$figure from=$&t_lines_start to=$&t_lines_end
end
echo "generator_ib_pr_na = $&generator_ib_pr_na"
echo "generator_ib_sf_na = $&generator_ib_sf_na"
echo "generator_ib_amp_na = $&generator_ib_amp_na"
echo "generator_ib_cmp_na = $&generator_ib_cmp_na"
echo "generator_ib_refr_na = $&generator_ib_refr_na"
echo "generator_vref_v = $&generator_vref_v"
echo "generator_window_on_mv = $&generator_window_on_mv"
echo "generator_window_off_mv = $&generator_window_off_mv"
.endc
