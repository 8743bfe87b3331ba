ibazo startup: supply ramp from 0 V with the reset latch forced to either state
.param iph=100p
.param reset_init=0
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice

.param t_ramp = 20u
.param t_settle = 5m
.param t_step = {t_settle + 1m}
.param t_stop = {t_step + 1m}
.param force = 5n

* supply from 0 V with a real edge
Vdd vdd 0 PWL(0 0 {t_ramp} {vdd})

* reset state at power-up: bench currents into the latches while the supply rises,
* setting the ON latch (reset_init 1) or clearing both (reset_init 0)
Iforce_set 0 xpixel.xreset.on_latch PWL(0 {reset_init * force} {2 * t_ramp} {reset_init * force} {2 * t_ramp + 1u} 0)
Iforce_clear_on 0 xpixel.xreset.on_latch_b PWL(0 {(1 - reset_init) * force} {2 * t_ramp} {(1 - reset_init) * force} {2 * t_ramp + 1u} 0)
Iforce_clear_off 0 xpixel.xreset.off_latch_b PWL(0 {(1 - reset_init) * force} {2 * t_ramp} {(1 - reset_init) * force} {2 * t_ramp + 1u} 0)

* settle, then a 2x step
Vcontrast contrast 0 PWL(0 0 {t_step} 0 {t_step + 1u} {ln(2)})
Vwindow window 0 PWL(0 0 {t_settle} 0 {t_settle + 1n} 1)

.save v(contrast) v(window) v(vdd) v(on) v(off) v(xpixel.xreset.on_latch)

.csparam t_stop={t_stop}
.csparam t_forced={t_ramp / 4}

.control
set num_threads=1
tran 1u $&t_stop 0 1u
* ON latch a quarter into the supply ramp, before the comparators power up
meas tran on_latch_forced_v find v(xpixel.xreset.on_latch) at=$&t_forced
write startup.raw v(contrast) v(window) v(vdd) v(on) v(off)
.endc
.end
