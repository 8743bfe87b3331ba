ibazo core alone in its reset loop: overshoot of vdiff on a small reference step
.param t_close=20u

Vdd vdd 0 {vdd}

* follower output at its 100 pA level through U_T / I_sf (5 nA at 27 C)
Vvsf vsf_source 0 0.43
Rvsf vsf_source vsf 5.2meg

* reset closed with real edges after the operating point
Vrst rst 0 PWL(0 0 {t_close} 0 {t_close + 2n} {vdd})
Vrst_b rst_b 0 PWL(0 {vdd} {t_close} {vdd} {t_close + 2n} 0)

.include benches/reference_step.spice
.end
