ibazo steps: no event on 5% steps, right events and latency on 20% and 2x steps
.param iph=100p
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice

.include benches/prime.spice

* timing
.param t_first = {t_primed}
* each step outlasts the hold (up to about 300 us), the slow release and the latency
.param spacing = {1m + 12 * tau_slow}
.param edge = 1u
.param t_stop = {t_first + 12 * spacing}

Vdd vdd 0 {vdd}

* ln of the photocurrent ratio: settle, prime, then +5%, back, -5%, back,
* +20%, back, -20%, back, x2, back, /2, back
Vcontrast contrast 0 PWL(0 0 {t_settle} 0 {t_settle + prime_edge} {prime_depth} {t_prime} {prime_depth} {t_prime + prime_edge} 0
+ {t_first + 0 * spacing} 0 {t_first + 0 * spacing + edge} {ln(1.05)}
+ {t_first + 1 * spacing} {ln(1.05)} {t_first + 1 * spacing + edge} 0
+ {t_first + 2 * spacing} 0 {t_first + 2 * spacing + edge} {ln(0.95)}
+ {t_first + 3 * spacing} {ln(0.95)} {t_first + 3 * spacing + edge} 0
+ {t_first + 4 * spacing} 0 {t_first + 4 * spacing + edge} {ln(1.2)}
+ {t_first + 5 * spacing} {ln(1.2)} {t_first + 5 * spacing + edge} 0
+ {t_first + 6 * spacing} 0 {t_first + 6 * spacing + edge} {ln(0.8)}
+ {t_first + 7 * spacing} {ln(0.8)} {t_first + 7 * spacing + edge} 0
+ {t_first + 8 * spacing} 0 {t_first + 8 * spacing + edge} {ln(2)}
+ {t_first + 9 * spacing} {ln(2)} {t_first + 9 * spacing + edge} 0
+ {t_first + 10 * spacing} 0 {t_first + 10 * spacing + edge} {ln(0.5)}
+ {t_first + 11 * spacing} {ln(0.5)} {t_first + 11 * spacing + edge} 0
+ {t_stop} 0)
Vwindow window 0 PWL(0 0 {t_first - 0.3m} 0 {t_first - 0.3m + 1n} 1)

.save v(contrast) v(window) v(vdd) v(on) v(off) v(vref) v(xpixel.rst) v(xpixel.vdiff)

.csparam t_stop={t_stop}

.control
set num_threads=1
tran 1u $&t_stop 0 1u
let rst = v(xpixel.rst)
let vdiff = v(xpixel.vdiff)
write steps.raw v(contrast) v(window) v(vdd) v(on) v(off) rst vdiff v(vref)
.endc
.end
