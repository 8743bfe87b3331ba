ibazo ramps: ON and OFF thresholds on slow exponential photocurrent ramps
.param iph=100p
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice

.include benches/prime.spice

* timing
.include benches/ramp_rate.spice
.param span = 50
.param t_ramp = {t_primed}
.param t_top = {t_ramp + span / rate}
.param t_bottom = {t_top + span / rate}
.param t_stop = {t_bottom + 1m}

Vdd vdd 0 {vdd}

* ln of the photocurrent ratio: settle, prime down and up, ramp up and down
Vcontrast contrast 0 PWL(0 0 {t_settle} 0 {t_settle + prime_edge} {prime_depth} {t_prime} {prime_depth} {t_prime + prime_edge} 0
+ {t_ramp} 0 {t_top} {span / 100} {t_bottom} 0 {t_stop} 0)
Vwindow window 0 PWL(0 0 {t_ramp - 0.5m} 0 {t_ramp - 0.5m + 1n} 1)

.save v(contrast) v(window) v(vdd) v(on) v(off) v(vref) v(xpixel.rst) v(xpixel.vdiff)

.csparam t_stop={t_stop}

.control
set num_threads=1
tran 1u $&t_stop 0 1u
let rst = v(xpixel.rst)
let vdiff = v(xpixel.vdiff)
write ramps.raw v(contrast) v(window) v(vdd) v(on) v(off) rst vdiff v(vref)
.endc
.end
