* ibazo pixel on the shared bias generator, at the far end of the array's lines

.include benches/photodiode.spice
.include benches/biases.spice
.include benches/array_lines.spice

* The generator starts from its supply's rise, and the pixel is powered once the lines have come up
* (biasgen_startup: within 10% 1 ms after the supply). Held from the operating point, the generator could rest
* with its reference off (at tt the run never ended); powered with the generator, the unbiased pixel's on and off
* swung rail to rail about 1000 times in 4 us before the lines came up, and the run crawled.
.param t_pixel_on = 1.5m
Vgenerator_supply vdd generator_supply PWL(0 {vdd} 1u 0)
Vpixel_supply vdd pixel_supply PWL(0 {vdd} {t_pixel_on} {vdd} {t_pixel_on + 1u} 0)
Xbiasgen gen_vb_pr gen_vb_sf gen_vb_amp gen_vb_cmp gen_vb_refr gen_vref gen_von gen_voff refr_long generator_supply 0
+ biasgen ib_refr={ib_refr} ib_amp={ib_amp}
Xlines gen_vb_pr gen_vb_sf gen_vb_amp gen_vb_cmp gen_vb_refr gen_vref gen_von gen_voff
+ vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff vdd 0 array_lines
.include benches/line_sense.spice
* about the refractory period at this ib_refr (0.2 nA gives 340 to 420 us)
.param refractory_estimate = {85f / ib_refr}

* the refractory table's smallest setting on every pixel while benches/prime.spice holds a prime event
Eprime_hold refr_long 0 prime_hold 0 {vdd}
* low unless benches/prime.spice drives it
Rprime_hold prime_hold 0 1meg

Xpixel pd on off vref von voff vb_pr vb_sf vb_amp vb_cmp vb_refr pixel_supply 0 pixel
Con on 0 10f
Coff off 0 10f

* reset latches cleared after the operating point
.ic v(xpixel.xreset.on_latch)=0 v(xpixel.xreset.off_latch)=0
