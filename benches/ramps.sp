ibazo ramps: ON and OFF thresholds on slow exponential photocurrent ramps
.param iph=100p
.param vref=0.9 window_on=0.060 window_off=0.060
.include cells/pixel.spice
.include benches/fixture.spice

* timing
.param tau_slow = {40f * 0.026 / (0.75 * iph)}
.param rate = {2000 * min(5, sqrt(iph / 10p))}
.param span = 50
.param t_settle = {2m + 10 * tau_slow}
.param t_rest = {1m + 10 * tau_slow}
.param t_prime = {t_settle + 0.2m + t_rest}
.param t_ramp = {t_prime + 0.2m + t_rest}
.param t_top = {t_ramp + span / rate}
.param t_bottom = {t_top + span / rate}
.param t_stop = {t_bottom + 1m}

Vdd vdd 0 {vdd}

* ln of the photocurrent ratio: settle, prime down and up, ramp up and down
Vcontrast contrast 0 PWL(0 0 {t_settle} 0 {t_settle + 0.2m} -0.3 {t_prime} -0.3 {t_prime + 0.2m} 0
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
