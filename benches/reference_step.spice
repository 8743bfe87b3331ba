* core in its reset loop, with a small step on vref
* The deck drives vsf, rst and rst_b.
.include benches/references.spice
.include benches/biases.spice
.include cells/masters.spice
.param step=10m
.param edge=1u
.param t_step=200u
.param t_stop=400u

* reference through 100 kOhm, with a small step
Vvref vref_source 0 PWL(0 {vref} {t_step} {vref} {t_step + edge} {vref + step})
Rvref vref_source vref 100k
Iib_amp vdd vb_amp {ib_amp}
Iib_cmp vdd vb_cmp {ib_cmp}
* vb_sf fed by the deck where it has a follower, the other masters idle
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters

Xcore vsf vref von voff rst rst_b vdiff on_raw off_raw vb_amp vb_cmp vdd 0 core
* reset block inputs
Con_raw on_raw 0 5f
Coff_raw off_raw 0 5f

.save v(vdiff)

.csparam t_step={t_step}
.csparam t_stop={t_stop}

.control
set num_threads=1
tran 0.2u $&t_stop 0 0.2u
meas tran v_before find v(vdiff) at=$&t_step
meas tran v_final find v(vdiff) at=$&t_stop
meas tran v_peak max v(vdiff) from=$&t_step to=$&t_stop
let rise = v_final - v_before
let overshoot = 100 * (v_peak - v_final) / rise
if rise < 5m
  echo "Error: vdiff did not follow the reference step"
else
  echo "overshoot_pct = $&overshoot"
end
.endc
