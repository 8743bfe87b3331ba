ibazo model: 3 dB bandwidth of the photoreceptor's transimpedance at vpr
.param iph=100p
Vdd vdd 0 {vdd}
.include benches/photodiode.spice
.include benches/biases.spice
.include cells/masters.spice
Vcontrast contrast 0 0
Iprobe 0 pd dc 0 ac 1
Ipr vb_pr 0 {ib_pr}
Isf vdd vb_sf {ib_sf}
* the other masters idle
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters
Xpr pd vpr vb_pr vdd 0 photoreceptor
Xsf vpr vsf vb_sf vdd 0 follower
* C1 and its wiring, as the noise bench
Cload vsf 0 520f
.save v(vpr)
.control
set num_threads=1
ac dec 50 0.1 100meg
let transimpedance = mag(v(vpr))
let z0 = transimpedance[0]
let half_power = z0 / sqrt(2)
meas ac cutoff when transimpedance=$&half_power fall=1
* single slow pole 1/(2 pi z0 Cc) with Cc = 40 fF
let estimate = 1 / (2 * pi * z0 * 40f)
echo "transimpedance_ohm = $&z0"
echo "cutoff_estimate_hz = $&estimate"
echo "cutoff_hz = $&cutoff"
.endc
.end
