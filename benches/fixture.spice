* ibazo pixel bench fixture

.include benches/photodiode.spice
.include benches/references.spice

* bias currents
Iib_pr ib_pr 0 10n
Iib_sf vdd ib_sf 1n
Iib_amp vdd ib_amp 4n
Iib_cmp vdd ib_cmp 1n
.param ib_refr=0.2n
Iib_refr vdd ib_refr {ib_refr}

* reference through 100 kOhm
Vvref vref_source 0 {vref}
Rvref vref_source vref 100k

Xpixel pd on off vref von voff ib_pr ib_sf ib_amp ib_cmp ib_refr vdd 0 pixel
Con on 0 10f
Coff off 0 10f

* reset latches cleared after the operating point
.ic v(xpixel.xreset.on_latch)=0 v(xpixel.xreset.off_latch)=0
