ibazo power: static supply power at constant photocurrent, bias masters included
.param iph=100p
.include cells/pixel.spice
.include cells/masters.spice
.include benches/fixture.spice

.param t_settle = 3m
.param t_stop = 5m

* every bias current is drawn from vdd, so the supply current holds them all
Vdd vdd 0 {vdd}
Vcontrast contrast 0 0

.save v(on) v(off) i(vdd)

.csparam t_stop={t_stop}
.csparam t_settle={t_settle}
.csparam supply_volts={vdd}

.control
set num_threads=1
tran 10u $&t_stop
meas tran supply_current avg i(vdd) from=$&t_settle to=$&t_stop
meas tran on_peak max v(on) from=$&t_settle to=$&t_stop
meas tran off_peak max v(off) from=$&t_settle to=$&t_stop
let static_nw = -1e9 * supply_current * supply_volts
if on_peak > 0.5 * supply_volts or off_peak > 0.5 * supply_volts
  echo "power: error: an event fired in the averaging window"
  quit 1
end
echo "static_nw = $&static_nw"
.endc
.end
