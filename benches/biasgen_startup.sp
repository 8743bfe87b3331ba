ibazo biasgen_startup: the generator on the array's lines from supply ramps of 1 us and 10 ms
.include benches/biases.spice
.include benches/array_lines.spice

* the generator's own supply current passes through vgenerator
.subckt loaded_generator vdd
Vgenerator vdd generator_supply 0
Xbiasgen gen_vb_pr gen_vb_sf gen_vb_amp gen_vb_cmp gen_vb_refr gen_vref gen_von gen_voff 0 generator_supply 0 biasgen
+ ib_refr={ib_refr} ib_amp={ib_amp}
Xlines gen_vb_pr gen_vb_sf gen_vb_amp gen_vb_cmp gen_vb_refr gen_vref gen_von gen_voff
+ vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff vdd 0 array_lines
.include benches/line_sense.spice
.ends loaded_generator

Xfast vdd_fast loaded_generator
Xslow vdd_slow loaded_generator
Vfast vdd_fast 0 PWL(0 0 1u {vdd})
Vslow vdd_slow 0 PWL(0 0 10m {vdd})

* each line is judged 1 ms after its supply reaches 1.62 V, against its mean over the last 1 ms
.param t_check_fast = {1u * 1.62 / vdd + 1m}
.param t_check_slow = {10m * 1.62 / vdd + 1m}
.param t_stop = {t_check_slow + 10m}
.param t_final = {t_stop - 1m}
.param tolerance = 0.1

.save i(v.xfast.vgenerator) i(v.xslow.vgenerator)
+ i(v.xfast.vsense_pr) i(v.xfast.vsense_sf) i(v.xfast.vsense_amp) i(v.xfast.vsense_cmp) i(v.xfast.vsense_refr)
+ i(v.xslow.vsense_pr) i(v.xslow.vsense_sf) i(v.xslow.vsense_amp) i(v.xslow.vsense_cmp) i(v.xslow.vsense_refr)
+ v(xfast.vref) v(xfast.von) v(xfast.voff) v(xslow.vref) v(xslow.von) v(xslow.voff)

.csparam t_check_fast={t_check_fast}
.csparam t_check_slow={t_check_slow}
.csparam t_stop={t_stop}
.csparam t_final={t_final}
.csparam tolerance={tolerance}
.csparam supply_volts={vdd}

.control
set num_threads=1
tran 5u $&t_stop 0 5u
let failures = 0
let power_uw = 0
let fast_pr = i(v.xfast.vsense_pr)
let fast_sf = i(v.xfast.vsense_sf)
let fast_amp = i(v.xfast.vsense_amp)
let fast_cmp = i(v.xfast.vsense_cmp)
let fast_refr = i(v.xfast.vsense_refr)
let fast_vref = v(xfast.vref)
let fast_window_on = v(xfast.vref) - v(xfast.von)
let fast_window_off = v(xfast.voff) - v(xfast.vref)
let fast_supply = i(v.xfast.vgenerator)
let slow_pr = i(v.xslow.vsense_pr)
let slow_sf = i(v.xslow.vsense_sf)
let slow_amp = i(v.xslow.vsense_amp)
let slow_cmp = i(v.xslow.vsense_cmp)
let slow_refr = i(v.xslow.vsense_refr)
let slow_vref = v(xslow.vref)
let slow_window_on = v(xslow.vref) - v(xslow.von)
let slow_window_off = v(xslow.voff) - v(xslow.vref)
let slow_supply = i(v.xslow.vgenerator)
* A measure that fails keeps the huge value set before it, which counts as a failure.
foreach figure pr sf amp cmp refr vref window_on window_off
  let early = 1e30
  let late = 1
  meas tran early find fast_$figure at=$&t_check_fast
  meas tran late avg fast_$figure from=$&t_final to=$&t_stop
  let error_pct = 100 * abs(early / late - 1)
  echo "1 us ramp, $figure: $&early at the check, $&late settled, $&error_pct %"
  if error_pct > 100 * tolerance
    let failures = failures + 1
  end
  let early = 1e30
  let late = 1
  meas tran early find slow_$figure at=$&t_check_slow
  meas tran late avg slow_$figure from=$&t_final to=$&t_stop
  let error_pct = 100 * abs(early / late - 1)
  echo "10 ms ramp, $figure: $&early at the check, $&late settled, $&error_pct %"
  if error_pct > 100 * tolerance
    let failures = failures + 1
  end
end
let supply = 1
meas tran supply avg fast_supply from=$&t_final to=$&t_stop
let power_uw = 1e6 * supply * supply_volts
echo "failures = $&failures"
echo "power_uw = $&power_uw"
.endc
.end
