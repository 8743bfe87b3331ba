ibazo idle: events and the drift of vdiff during 20 ms of constant photocurrent after settling
.param iph=10p
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice

.param t_settle = 10m
.param t_stop = 30m

Vdd vdd 0 {vdd}
Vcontrast contrast 0 0
Vwindow window 0 PWL(0 0 {t_settle} 0 {t_settle + 1n} 1)

.save v(window) v(vdd) v(on) v(off) v(xpixel.vdiff) v(vref) v(von) v(voff)

.csparam t_stop={t_stop}

.control
set num_threads=1
tran 10u $&t_stop
let vdiff = v(xpixel.vdiff)
write idle.raw v(window) v(vdd) v(on) v(off) vdiff v(vref) v(von) v(voff)
.endc
.end
