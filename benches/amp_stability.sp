ibazo differencing amplifier in its reset loop: overshoot on a small reference step
.param iph=100p
.include benches/biases.spice

Vdd vdd 0 {vdd}

* follower input held at its operating level at 100 pA
Vvpr vpr_source 0 0.9
Rvpr vpr_source vpr 10meg
Cvpr vpr 0 80f
Xfollower vpr vsf vb_sf vdd 0 follower
Iib_sf vdd vb_sf {ib_sf}

* reset held on
Vrst rst 0 {vdd}
Vrst_b rst_b 0 0

.include benches/reference_step.spice
.end
