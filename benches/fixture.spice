* ibazo pixel bench fixture

.include benches/photodiode.spice
.include benches/references.spice
.include benches/biases.spice

* bias currents into the masters, each drawn from vdd
Iib_pr vb_pr 0 {ib_pr}
Iib_sf vdd vb_sf {ib_sf}
Iib_amp vdd vb_amp {ib_amp}
Iib_cmp vdd vb_cmp {ib_cmp}
Iib_refr vdd vb_refr {ib_refr}
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters
* draws back all of ib_refr but prime_refr while benches/prime.spice holds a prime event
Gprime_refr vb_refr vdd prime_hold 0 {ib_refr - prime_refr}
* low unless benches/prime.spice drives it
Rprime_hold prime_hold 0 1meg
* about the refractory period at this ib_refr (0.2 nA gives 340 to 420 us)
.param refractory_estimate = {85f / ib_refr}

* reference through 100 kOhm
Vvref vref_source 0 {vref}
Rvref vref_source vref 100k

Xpixel pd on off vref von voff vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 pixel
Con on 0 10f
Coff off 0 10f

* reset latches cleared after the operating point
.ic v(xpixel.xreset.on_latch)=0 v(xpixel.xreset.off_latch)=0
