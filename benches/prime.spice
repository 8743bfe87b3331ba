* settle, then prime with one forced OFF and one ON event
* The slow pole scales with iph, and so do the settling times and the prime's edges.
.param tau_slow = {40f * 0.026 / (0.75 * iph)}
.param t_settle = {2m + 10 * tau_slow}
.param t_rest = {1m + 10 * tau_slow}
.param prime_edge = {0.2m + 20 * tau_slow}
.param prime_depth = -0.3
.param t_prime = {t_settle + prime_edge + t_rest}
.param t_primed = {t_prime + prime_edge + t_rest}
