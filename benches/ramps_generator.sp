ibazo ramps_generator: ON and OFF thresholds with the pixel on the shared bias generator's lines
.param iph=100p
.include cells/pixel.spice
.include benches/generator_fixture.spice
.include benches/ramp_set.spice
* the pixel settles from its own power-up, after the generator's
.param t_settle = {t_pixel_on + 2m + 10 * tau_slow}

* the lines as the pixel takes them, settled, before the prime
.param t_lines = {t_settle - held_early - 0.3m}
.csparam t_lines_start={t_lines}
.csparam t_lines_end={t_lines + 0.2m}
.include benches/generator_lines.spice
.end
