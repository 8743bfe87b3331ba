ibazo refractory: time from each event to the reopened switch, on a ramp that keeps the pixel firing
.param iph=1n
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice

.param events = 5

* timing
.param t_settle = 1m
.param t_prime = {t_settle + 100u}
.param t_ramp = {t_prime + 2 * refractory_estimate + 200u}
* 25 points for each expected period, about twice the threshold, so the pixel fires at its highest rate
.param rise = {25 * events / 100}
.param t_top = {t_ramp + events * refractory_estimate}
.param t_bottom = {t_top + events * refractory_estimate}
.param t_stop = {t_bottom + 2 * refractory_estimate}
.param step = {min(1u, refractory_estimate / 200)}

Vdd vdd 0 {vdd}

* ln of the photocurrent ratio: settle, one forced OFF event, ramp up and down
Vcontrast contrast 0 PWL(0 0 {t_settle} 0 {t_settle + 10u} -0.3 {t_prime} -0.3 {t_prime + 10u} 0
+ {t_ramp} 0 {t_top} {rise} {t_bottom} 0 {t_stop} 0)
Vwindow window 0 PWL(0 0 {t_ramp} 0 {t_ramp + 1n} 1)

.save v(contrast) v(window) v(vdd) v(on) v(off) v(vref) v(xpixel.rst) v(xpixel.vdiff) v(xpixel.xcore.va)

.csparam t_stop={t_stop}
.csparam step={step}

.control
set num_threads=1
tran $&step $&t_stop 0 $&step
let rst = v(xpixel.rst)
let vdiff = v(xpixel.vdiff)
let va = v(xpixel.xcore.va)
write refractory.raw v(contrast) v(window) v(vdd) v(on) v(off) rst vdiff v(vref) va
.endc
.end
