* bench bias currents at the default setting
* ib_refr sets the refractory period; its settings of 2 nA and more take ib_amp 4n (README, Refractory period).
.param ib_pr=10n ib_sf=1n ib_amp=2n ib_cmp=1n ib_refr=0.2n
* the refractory table's smallest setting, at which benches/prime.spice holds each prime event
.param prime_refr=20p
