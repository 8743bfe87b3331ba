* ibazo pixel on the shared bias generator, at the far end of the array's lines

.include benches/photodiode.spice
.include benches/biases.spice
.include benches/array_lines.spice

* The generator's supply rises from 0 V to vdd in the first 1 us and then equals vdd, so that it starts as it does
* at power-up. On a supply held from the operating point it can rest in its zero-current state: at tt the
* operating point failed, the transient one found the reference off, and the run never ended.
Vgenerator_supply vdd generator_supply PWL(0 {vdd} 1u 0)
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

Xpixel pd on off vref von voff vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 pixel
Con on 0 10f
Coff off 0 10f

* reset latches cleared after the operating point
.ic v(xpixel.xreset.on_latch)=0 v(xpixel.xreset.off_latch)=0
