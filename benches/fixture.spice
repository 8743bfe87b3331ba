* ibazo pixel bench fixture

.include benches/photodiode.spice
.include benches/references.spice
.include benches/biases.spice

* bias currents
Iib_pr ib_pr 0 {ib_pr}
Iib_sf vdd ib_sf {ib_sf}
Iib_amp vdd ib_amp {ib_amp}
Iib_cmp vdd ib_cmp {ib_cmp}
Iib_refr vdd ib_refr {ib_refr}
* about the refractory period at this ib_refr (0.2 nA gives 340 to 420 us)
.param refractory_estimate = {85f / ib_refr}

* reference through 100 kOhm
Vvref vref_source 0 {vref}
Rvref vref_source vref 100k

Xpixel pd on off vref von voff ib_pr ib_sf ib_amp ib_cmp ib_refr vdd 0 pixel
Con on 0 10f
Coff off 0 10f

* reset latches cleared after the operating point
.ic v(xpixel.xreset.on_latch)=0 v(xpixel.xreset.off_latch)=0
