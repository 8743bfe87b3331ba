ibazo model: operating points, slope and comparator trip points
.param iph=100p
.include benches/references.spice
.include benches/photodiode.spice
.include benches/biases.spice
.include cells/masters.spice

Vdd vdd 0 {vdd}
Vvref vref 0 {vref}
Vcontrast contrast 0 0

* bias currents and masters, as the pixel fixture and in its order, so that a sample draws the pixel's devices
Iib_pr vb_pr 0 {ib_pr}
Iib_sf vdd vb_sf {ib_sf}
Iib_amp vdd vb_amp {ib_amp}
Iib_cmp vdd vb_cmp {ib_cmp}
Iib_refr vdd vb_refr {ib_refr}
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters

Xpr pd vpr vb_pr vdd 0 photoreceptor
Xsf vpr vsf vb_sf vdd 0 follower

* core held in reset, so that vdiff is vref plus the amplifier's offset
Xcore vsf vref von voff vdd 0 vdiff on_raw off_raw vb_amp vb_cmp vdd 0 core
Con_raw on_raw 0 5f
Coff_raw off_raw 0 5f

.csparam half={vdd / 2}
.csparam low={vref - 0.03}
.csparam high={vref + 0.03}
.csparam vref={vref}
.csparam contrast_step=0.05

.control
set num_threads=1
op
let reset_level = v(vdiff) - v(vref)
let vpr_level = v(vpr)
let vsf_level = v(vsf)
dc Vcontrast -$&contrast_step $&contrast_step $&contrast_step
let slope_pr = (v(vpr)[2] - v(vpr)[0]) / (2 * $&contrast_step)
let slope = (v(vsf)[2] - v(vsf)[0]) / (2 * $&contrast_step)
* each comparator's threshold source bisected against the reset level
* A dc sweep took 15 s a comparator: each point needed gmin stepping.
set on_low = "$&low"
set on_high = "$&high"
set off_low = "$&low"
set off_high = "$&high"
repeat 16
  let on_middle = ($on_low + $on_high) / 2
  let off_middle = ($off_low + $off_high) / 2
  set on_try = "$&on_middle"
  set off_try = "$&off_middle"
  alter vvon dc = $on_try
  alter vvoff dc = $off_try
  op
  if v(on_raw) > $&half
    set on_high = $on_try
  else
    set on_low = $on_try
  end
  if v(off_raw) > $&half
    set off_low = $off_try
  else
    set off_high = $off_try
  end
end
let trip_on = ($on_low + $on_high) / 2
let trip_off = ($off_low + $off_high) / 2
echo "trip_on_v = $&trip_on"
echo "trip_off_v = $&trip_off"
echo "reset_level_v = $&op1.reset_level"
echo "vpr_v = $&op1.vpr_level"
echo "vsf_v = $&op1.vsf_level"
echo "slope_pr_v = $&dc1.slope_pr"
echo "slope_v = $&dc1.slope"
.endc
.end
