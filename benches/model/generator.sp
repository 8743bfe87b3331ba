ibazo generator: the shared bias generator's lines as a pixel at the far end of the array's load takes them
.include benches/biases.spice
.include benches/array_lines.spice

Xbiasgen gen_vb_pr gen_vb_sf gen_vb_amp gen_vb_cmp gen_vb_refr gen_vref gen_von gen_voff 0 vdd 0 biasgen
+ ib_refr={ib_refr} ib_amp={ib_amp}
Xlines gen_vb_pr gen_vb_sf gen_vb_amp gen_vb_cmp gen_vb_refr gen_vref gen_von gen_voff
+ vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff vdd 0 array_lines
.include benches/line_sense.spice

* Every line is within 10% 1 ms after the supply reaches 1.62 V (biasgen_startup); this waits three.
Vdd vdd 0 PWL(0 0 1u {vdd})
.csparam t_lines_start=3m
.csparam t_lines_end=3.2m

.control
set num_threads=1
tran 5u 3.2m
.endc
.include benches/generator_lines.spice
.end
