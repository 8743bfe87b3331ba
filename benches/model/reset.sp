ibazo model: injection step, residue and comparator delay on a ramp at vpr
.param iph=100p
* vpr level and slope (V per neper) from the block operating points
.param vpr_level=0.9
.param slope_pr=0.034
.include benches/references.spice
.include benches/ramp_rate.spice
.include benches/biases.spice
.include cells/masters.spice

* timing
.param span = 45
.param vpr_span = {slope_pr * span / 100}
.param vpr_rate = {slope_pr * rate / 100}
.param prime_depth = 0.03
.param t_prime = 1m
.param t_primed = 2m
.param t_ramp = 3m
.param t_top = {t_ramp + vpr_span / vpr_rate}
.param t_bottom = {t_top + vpr_span / vpr_rate}
.param t_stop = {t_bottom + 0.5m}

Vdd vdd 0 {vdd}
Vvref vref_source 0 {vref}
Rvref vref_source vref 100k

* bias currents, as the pixel fixture; the photoreceptor's master idles
Iib_sf vdd vb_sf {ib_sf}
Iib_amp vdd vb_amp {ib_amp}
Iib_cmp vdd vb_cmp {ib_cmp}
Iib_refr vdd vb_refr {ib_refr}
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters

* vpr: settle, one forced OFF and one ON event, ramp up and down
Vvpr vpr 0 PWL(0 {vpr_level} {t_prime} {vpr_level} {t_prime + 10u} {vpr_level - prime_depth}
+ {t_primed} {vpr_level - prime_depth} {t_primed + 10u} {vpr_level}
+ {t_ramp} {vpr_level} {t_top} {vpr_level + vpr_span} {t_bottom} {vpr_level} {t_stop} {vpr_level})
Vwindow window 0 PWL(0 0 {t_ramp} 0 {t_ramp + 1n} 1)

Xsf vpr vsf vb_sf vdd 0 follower
Xcore vsf vref von voff rst rst_b vdiff on_raw off_raw vb_amp vb_cmp vdd 0 core
Xreset on_raw off_raw rst rst_b on off vb_refr vdd 0 reset
Con on 0 10f
Coff off 0 10f

* wire estimates, as the pixel
Cwire_vsf vsf 0 1f
Cwire_vdiff vdiff 0 1f
Cwire_on_raw on_raw 0 2f
Cwire_off_raw off_raw 0 2f
Cwire_rst rst 0 2f
Cwire_rst_b rst_b 0 2f

.ic v(xreset.on_latch)=0 v(xreset.off_latch)=0

.save v(window) v(vdd) v(vsf) v(vdiff) v(vref) v(rst) v(rst_b) v(on) v(off)

.csparam t_stop={t_stop}
.csparam rate={rate}

.control
set num_threads=1
tran 0.5u $&t_stop 0 0.5u
echo "rate_points_per_s = $&rate"
write reset.raw v(window) v(vdd) v(vsf) v(vdiff) v(vref) v(rst) v(rst_b) v(on) v(off)
.endc
.end
