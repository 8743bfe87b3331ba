ibazo photoreceptor noise at vpr, 1 Hz to 1 MHz
.param iph=100p
Vdd vdd 0 {vdd}
.include benches/photodiode.spice
.include benches/biases.spice
.include cells/masters.spice
Vcontrast contrast 0 0
* ngspice current sources are silent: the photodiode's shot noise is added below
Bcurrent photocurrent 0 V = {iph} * exp(v(contrast)) + 1f * pow(2, (temper - 27) / 8)
Bkelvin kelvin 0 V = temper + 273.15
Iprobe 0 pd dc 0 ac 1
Ipr vb_pr 0 {ib_pr}
Isf vdd vb_sf {ib_sf}
* the other masters idle
Xmasters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd 0 masters
Xpr pd vpr vb_pr vdd 0 photoreceptor
Xsf vpr vsf vb_sf vdd 0 follower
Cload vsf 0 520f
.save v(vpr) v(vsf) v(photocurrent) v(kelvin) onoise_spectrum onoise_total
.control
set num_threads=1
op
let iphoto = v(photocurrent)
let kelvin = v(kelvin)
noise v(vpr) Iprobe dec 50 1 1meg
setplot noise2
let circuit_mv = onoise_total * 1e3
* transimpedance pd to vpr
ac dec 50 1 1meg
let shot_psd = 2 * 1.602177e-19 * op1.iphoto * mag(v(vpr))^2
let shot_cumulative = integ(shot_psd)
* spectrum at vpr with the shot noise, V^2/Hz
let vpr_psd = noise1.onoise_spectrum^2 + real(shot_psd)
wrdata vpr_noise.txt vpr_psd
let shot_mv = 1e3 * sqrt(shot_cumulative[length(shot_cumulative) - 1])
* single slow pole 1/(2 pi z0 Cc) with Cc = 40 fF
let z0 = mag(v(vpr)[0])
let shot_estimate_mv = 1e3 * sqrt(1.602177e-19 * op1.iphoto * z0 / (2 * 40f))
let shot_ratio = shot_mv / shot_estimate_mv
let follower_gain = mag(v(vsf)[0]) / z0
* reset kT/C with C1 = 516 fF and C2 = 34.4 fF, referred to vpr
let ktc_mv = 1e3 * sqrt(1.380649e-23 * op1.kelvin * (516f + 34.4f)) / (follower_gain * 516f)
let total_mv = sqrt(noise2.circuit_mv^2 + shot_mv^2 + ktc_mv^2)
echo "noise_circuit_mv = $&noise2.circuit_mv"
echo "noise_shot_mv = $&shot_mv"
echo "noise_shot_estimate_mv = $&shot_estimate_mv"
echo "noise_ktc_mv = $&ktc_mv"
echo "follower_gain = $&follower_gain"
if (shot_ratio < 0.7) | (shot_ratio > 1.3)
  echo "Error: integrated shot noise disagrees with the single-pole estimate"
else
  echo "vpr_rms_mv = $&total_mv"
end
.endc
.end
