* settle, then prime with one forced OFF and one ON event
* The slow pole scales with iph, and so do the settling times and the prime's edges.
.param tau_slow = {40f * 0.026 / (0.75 * iph)}
.param t_settle = {2m + 10 * tau_slow}
.param prime_edge = {0.1m + 5 * tau_slow}
.param prime_depth = -0.3

* Each prime event fires on its edge. Its reset is held at prime_refr until the edge and the
* photoreceptor have settled, and ib_refr then ends it within one refractory period of the setting under
* test, so that the pixel starts the judged part at its reset level at every setting.
* prime_refr (benches/biases.spice) is the refractory table's smallest setting. At 5 pA the release bias no
* longer held rst_b against the logic's leakage at ff_1v98_70c, and the switch conducted between events.
.param prime_settle = {0.1m + 10 * tau_slow}
.param held_early = 0.2m
.param t_rest = {prime_settle + 1.5 * refractory_estimate + 1m}
.param t_prime = {t_settle + prime_edge + t_rest}
.param t_primed = {t_prime + prime_edge + t_rest}

* high while each prime event is held, when the fixture sets the pixel's refractory bias to prime_refr
Vprime_hold prime_hold 0 PWL(0 0 {t_settle - held_early} 0 {t_settle - held_early + 1u} 1
+ {t_settle + prime_edge + prime_settle} 1 {t_settle + prime_edge + prime_settle + 1u} 0
+ {t_prime - held_early} 0 {t_prime - held_early + 1u} 1
+ {t_prime + prime_edge + prime_settle} 1 {t_prime + prime_edge + prime_settle + 1u} 0)
