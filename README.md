# ibazo

ibazo is the event-pixel front end that an event-based vision sensor tiles across its array: an
asynchronous temporal-contrast pixel on SKY130 at 1.8 V. It watches the logarithm of its photocurrent
and fires an ON or OFF event each time that logarithm has moved by a threshold since the last event.
Contrast is counted in points, 100 times the change in ln photocurrent. The pixel is built to fire at
about 14 points with an untrimmed pixel-to-pixel spread of at most 2.5 points (1 sigma).

```
 pd ─► photoreceptor ─vpr─► follower ─vsf─► C1 (15 units) ─ va ─┬─ OTA(-)           ┌─► ON comparator ─ on_raw ─┐
       nfet feedback,       nfet source     │                  C2 (1 unit)  ─ vdiff ┤                            │
       common-source gain,  follower        │                  └ reset switch ─┘    └─► OFF comparator ─ off_raw ┤
       Cc, Cout                             vref ─ OTA(+)                                                        │
                                                                      rst, rst_b ◄── reset: latches, hold ◄──────┘
                                                                      on, off    ◄──┘
```

More light raises vpr, and the inverting differencing amplifier turns that into a fall of vdiff. An ON event is
vdiff falling below von = vref - 53 mV, an OFF event vdiff rising above voff = vref + 53 mV. Each event sets a
latch in the reset block, which closes the switch across C2 for the hold time, set by ib_refr on a 45 fF ramp
capacitor. The amplifier then sits in unity gain, and C1 stores the follower's level with the amplifier's offset
(auto-zeroing), so vdiff answers only to the change of light since the last event. The switch closes fast and
opens slowly (about 100 us/V on rst and rst_b at the default ib_refr, from half of ib_refr), so that the amplifier
takes back most of the switch's channel charge and the release step hardly depends on the supply (design notes,
section Reset). ib_refr alone sets the refractory period, from the event until the switch is open again (section
Refractory period). The blocks are hand-written SPICE under `cells/`, one block
a file. The core (differencing amplifier, capacitor array, reset switch and both comparators) is
drawn by `layout/core.py`.

## Results

The figures below come from the final `.ci/run` (its `make check`) at commit 580342c, that is `signoff run signoff/ibazo.toml` at the five corners
of the specification: tt (1.8 V, 27 C), ss_1v62_0c, ff_1v98_70c, fs_1v62_0c (fs, 1.62 V, 0 C, low passives) and
ff_1v62_70c (ff, 1.62 V, 70 C, low passives). Every pixel row simulates the photoreceptor, follower and reset from
the schematic and the core from Magic's extraction of build/gds/core.gds. signoff's own table calls these rows "met
on the schematic" because three of the four blocks are schematic; the run folder
(build/signoff/ibazo/netlists/core.spice) holds the extracted core that they used. The noise and
photoreceptor-stability rows simulate the schematic photoreceptor and follower alone, and the model rows compare
the model with the transistors. The sigma rows run 30 fixed-seed samples at each of the five corners, as the lock
names them.

That run ends SIGNOFF OPEN, with every locked row that is built met at the default setting and all three planted
faults of the pixel caught. The shared bias generator's rows are met at every corner (section Shared bias
generator). Open, in `signoff/pending`, which signoff prints on every run, are only the two rows of the array
bench (function_array_tt and function_array), which is not built yet.

| Row | Limit | tt | ss_1v62_0c | ff_1v98_70c | fs_1v62_0c | ff_1v62_70c |
|---|---|---|---|---|---|---|
| threshold sigma ON, 100 pA | at most 2.5 points (stretch 1.5) | 0.88 | 1.00 | 0.79 | 0.99 | 0.77 |
| threshold sigma OFF, 100 pA | at most 2.5 points (stretch 1.5) | 0.94 | 0.93 | 0.80 | 0.94 | 0.79 |
| threshold_on, 10 pA / 1 nA | 10 to 25 points | 13.3 / 12.9 | 14.6 / 14.0 | 12.2 / 11.5 | 14.9 / 14.3 | 12.4 / 11.7 |
| threshold_off, 10 pA / 1 nA | 10 to 25 points | 13.6 / 13.2 | 15.2 / 14.2 | 12.4 / 11.5 | 14.8 / 14.1 | 12.6 / 11.8 |
| latency_on_2x, 1 nA | at most 100 us (stretch 20) | 17.5 | 17.7 | 17.7 | 16.5 | 17.4 |
| latency_off_2x, 1 nA | at most 100 us (stretch 20) | 17.5 | 17.8 | 17.5 | 16.3 | 17.3 |
| idle_events, 10 pA for 20 ms | 0 events | 0 | 0 | 0 | 0 | 0 |
| noise_vpr, 100 pA, estimate from .noise and kT/C | at most 1.0 mV | 0.55 | 0.49 | 0.63 | 0.55 | 0.63 |
| static_power, 100 pA | at most 220 nW, at tt | 141.1 | | | | |
| function_tt and function, 10 pA, 100 pA, 1 nA | 0 wrong responses | 0 | 0 | 0 | 0 | 0 |
| photoreceptor_stability, worst of 10 pA to 1 nA | at most 20% | 2.2 | 1.5 | 3.0 | 3.2 | 3.0 |
| amplifier_stability | at most 10% | 0 | 0 | 0 | 0 | 0 |
| startup, latch forced set and cleared | 0 wrong | 0 | 0 | 0 | 0 | 0 |
| model_error_on, worst of 10 pA, 100 pA, 1 nA | at most 2 points | 0.25 | 0.27 | 0.09 | 0.40 | 0.18 |
| model_error_off, worst of 10 pA, 100 pA, 1 nA | at most 2 points | 0.14 | 0.62 | 0.18 | 0.62 | 0.12 |

The threshold rows read exponential ramps of 2000 points/s at 10 pA, rising as the square root of the photocurrent
to 10000 points/s at 250 pA and above (benches/ramp_rate.spice). On slower ramps the drift of vdiff between events,
which the idle row measures over 20 ms at 10 pA, adds to the change of light, and the drift is largest at the hot
corners. Where vdiff drifts down, as at ff_1v98_70c, the ON threshold falls and the OFF threshold rises; there, at 1
nA, the ON threshold is under the specification's 10 points on a ramp of 30 points/s (the extracted core, in a ramp
run outside CI).

A 30-sample sigma is known to about 13%, and the kit draws one offset per transistor in netlist order, so the same
seed gives other samples on the schematic and on the extraction.

## Refractory period

ib_refr sets the refractory period, the time from an event's rising edge until the switch is open again (rst below
0.3 V). The hold ramp discharges at ib_refr and the two release limiters run at half of it, so the period scales as
1/ib_refr, and the default of 0.2 nA, which every locked row uses, gives 344 to 420 us over the corners. The pixel
takes its new reset level earlier, when the switch stops conducting part way down the slow release: the capture
time runs from the event until vdiff leaves va (the line through its 1 mV and 2 mV departures after the release
starts, taken back to va). It is the refractory period that an emulator such as v2e wants, and the emulator card
gives it.

The amplifier's bias is part of the setting. At ib_refr of 2 nA and more the auto-zero must settle within a hold of
about 30 us or less, and the amplifier takes ib_amp 4 nA (a 20 nA tail); every other setting, the default included,
takes 2 nA. `make curves` runs the refractory bench (1 nA, a ramp that keeps the pixel firing) over the table below
at the five corners, on the extracted core (record at commit 36265d8; the rerun at d7e9641, with the masters
out of the pixel, gives the same figures within 0.1%):

Refractory period and capture time in us, each from the event to rst below 0.3 V and to the switch's last
conduction:

| ib_refr | ib_amp | tt | ss_1v62_0c | ff_1v98_70c | fs_1v62_0c | ff_1v62_70c | Highest event rate (1/s) |
|---|---|---|---|---|---|---|---|
| 20 pA | 2 nA | 4073 / 3216 | 4081 / 3171 | 5574 / 5528 | 3371 / 2567 | 4415 / 4666 | 130 to 200 |
| 50 pA | 2 nA | 1644 / 1284 | 1652 / 1268 | 1793 / 1559 | 1364 / 1028 | 1459 / 1334 | 430 to 500 |
| 100 pA | 2 nA | 827 / 641 | 831 / 633 | 855 / 711 | 688 / 515 | 699 / 609 | 880 to 980 |
| 200 pA (default) | 2 nA | 415 / 319 | 417 / 315 | 420 / 340 | 346 / 259 | 344 / 290 | 1720 to 1930 |
| 500 pA | 2 nA | 167 / 127 | 167 / 125 | 167 / 132 | 139 / 103 | 137 / 113 | 4030 to 4530 |
| 1 nA | 2 nA | 83.6 / 62.6 | 84.0 / 61.7 | 83.5 / 64.5 | 69.6 / 50.9 | 68.2 / 55.5 | 7410 to 8260 |
| 2 nA | 4 nA | 41.9 / 31.0 | 42.2 / 30.4 | 41.8 / 32.3 | 34.9 / 25.1 | 34.1 / 27.3 | 14000 to 15500 |
| 4 nA | 4 nA | 21.1 / 15.4 | 21.2 / 15.0 | 20.9 / 15.7 | 17.5 / 12.5 | 17.0 / 13.5 | 24200 to 27400 |

The capture time is 71 to 80% of the refractory period at tt, ss_1v62_0c and fs_1v62_0c. At the hot ff corners it
grows towards the low settings, to 87 and 92% at 50 pA and to 99 and 106% at 20 pA (ff_1v98_70c and ff_1v62_70c):
there the release limiters carry 10 pA, rst_b rises slowly against the logic's leakage, and the pfet of the switch
conducts until rst has fallen below 0.3 V or later.

The project's own rows in signoff/ibazo.toml hold the mode at the table's ends and the capture time at the default,
from the same `make check` as the results above. Each is a mode beyond the specification.

| Row | Limit | tt | ss_1v62_0c | ff_1v98_70c | fs_1v62_0c | ff_1v62_70c |
|---|---|---|---|---|---|---|
| refractory_short, ib_refr 4 nA, ib_amp 4 nA | at most 25 us | 21.1 | 21.2 | 21.0 | 17.5 | 17.0 |
| refractory_long, ib_refr 20 pA | at least 2000 us | 4073 | 4081 | 5574 | 3371 | 4415 |
| capture_default, ib_refr 0.2 nA | at least 60 us | 320 | 315 | 340 | 259 | 290 |
| threshold_on_short, 10 pA / 1 nA | 10 to 25 points | 14.0 / 13.6 | 15.5 / 15.0 | 12.6 / 11.9 | 15.1 / 14.6 | 12.7 / 12.0 |
| threshold_off_short, 10 pA / 1 nA | 10 to 25 points | 13.6 / 13.1 | 15.0 / 14.5 | 12.5 / 11.7 | 15.1 / 14.5 | 12.9 / 12.3 |
| function_short_refractory, 10 pA, 100 pA, 1 nA | 0 wrong responses | 0 | 0 | 0 | 0 | 0 |

capture_default's 60 us is the hold that the auto-zero needs, five times its slowest settling time constant. At the
shortest setting the thresholds stay within 1.01 points of the default's (ss_1v62_0c, ON at 1 nA, against a target
of 1 point). Each judged ramp and step starts from a reset that the prime
(benches/prime.spice) holds at 20 pA until its edge and the photoreceptor have settled, so that the pixel starts at
its reset level at every setting (design notes, section Pixel and benches).

## Shared bias generator

In an array the pixel cannot carry its own masters: it takes its biases as gate voltages on lines that every
pixel shares, and one generator a 128 x 128 array makes them (cells/biasgen.spice, with cells/ptat.spice,
cells/line_buffer.spice and cells/reference_buffer.spice). A self-biased PTAT reference in weak inversion, two
nfets of size ratio 8 with R (four res_high_po segments, 640 um at 0.35 um) in the wide one's source, gives
I = U_T ln 8 / R, 100 nA at 27 C. A MIM capacitor kicks it on while the supply rises and a copy of its current
turns the kick off (about 1 pA once running). Cascoded mirrors divide I into the five masters, which have the
pixel's unit devices at the bench currents; the refractory master takes ib_refr in 10 pA units, and 20 pA while
refr_long is high. An active mirror drives each gate line: a low-threshold pair compares the line with its master
and a mirror on the line's own rail (vdd for vb_pr, vss for the nfet lines) drives it, with slew helpers that act
only while the line is more than about 14 mV off. vref is ten PTAT units through twelve segments of R on an nfet
diode, held against vss. A copy of I/10 flows through Rw (33 segments of R's type, 8.33 R) above and below vref,
so the window is 0.833 U_T ln 8, 53 mV at 27 C, and follows U_T as the photoreceptor's slope does. Three
unity-gain buffers drive vref, von and voff.

```
 vdd ─┬─────────────────────────────────────────────────────────────────────────────────────────────
      │  ptat: I = U_T ln 8 / R ──► mirrors ──► masters: pr 10 nA, sf 1 nA, amp ib_amp, cmp 1 nA,
      │  start-up kick                          refr ib_refr (20 pA while refr_long is high)
      │        │ ptat_p, ptat_n                     │ master_*
      │        ▼                                    ▼
      │  10 I/10 ─► 12 R + nfet diode ─ vref_level   line_buffer_p ─► vb_pr   (referred to vdd)
      │  I/10 ─► Rw ─ vref_level ─ Rw ─► I/10        line_buffer_n ─► vb_sf, vb_amp, vb_cmp, vb_refr (to vss)
      │          voff_level       von_level          │
      │  reference_buffer x 3 ─► vref, von, voff     └─► every pixel of the array, through the lines' RC
 vss ─┴─────────────────────────────────────────────────────────────────────────────────────────────
```

| Pin | Direction | Use |
|---|---|---|
| vb_pr | out | photoreceptor load gate line, referred to vdd |
| vb_sf, vb_amp, vb_cmp, vb_refr | out | follower sink, amplifier tail, comparator tail and refractory gate lines, referred to vss |
| vref | out | amplifier reference and reset level, held against vss |
| von, voff | out | vref less and plus the window, proportional to absolute temperature |
| refr_long | in | logic; high sets ib_refr to 20 pA on every pixel (the benches' prime holds its events with it) |
| vdd, vss | supply | the array's supply |
| ib_refr, ib_amp | parameters | the refractory setting (20 pA to 4 nA in 10 pA units) and the amplifier bias that goes with it (2 or 4 nA) |

### Lines and loads

Each line carries the gates of every pixel (finding 28 of the design review). The gate capacitance of one pixel's
devices on each line was measured by .ac at 1 kHz into the line at the operating point (schematic cells, 100 pA,
the larger of switch open and closed, at each corner); the wire is one metal2 track through every tile at an
80 um pitch (0.04 fF/um, 3.2 fF a pixel) with 9.78 kOhm from the generator to the far end (one row of 128 tiles at
0.14 um and a 2 um spine). benches/array_lines.spice holds each line as a lumped pi with these values, every
capacitance on the rail of its devices' sources.

| Line | Devices on it, a pixel | Per pixel, tt (corners) | Array | Wire | Total |
|---|---|---|---|---|---|
| vb_pr | photoreceptor load, pfet w=2 l=8 | 55.6 fF (53.0 to 60.1) | 0.911 nF | 52.4 pF | 0.963 nF, to vdd |
| vb_sf | follower sink, five nfet w=1 l=8 | 142.9 fF (139.3 to 146.1) | 2.341 nF | 52.4 pF | 2.394 nF |
| vb_amp | amplifier tail, ten nfet w=1 l=4 | 139.3 fF (135.1 to 142.9) | 2.282 nF | 52.4 pF | 2.335 nF |
| vb_cmp | comparator tails, twenty nfet w=1 l=4 | 278.7 fF (270.2 to 286.0) | 4.566 nF | 52.4 pF | 4.619 nF |
| vb_refr | ramp sink w=2 l=8 and release bias w=1 l=8 | 78.6 fF (65.4 to 80.2) | 1.288 nF | 52.4 pF | 1.340 nF |
| vref | amplifier input, nfet w=4 l=4 | 24.8 fF (23.3 to 24.8) | 0.406 nF | 52.4 pF | 0.459 nF |
| von | ON comparator input, nfet w=4 l=4 | 45.8 fF (24.6 to 47.2, with the comparator's state) | 0.750 nF | 52.4 pF | 0.803 nF |
| voff | OFF comparator input, nfet w=4 l=4 | 30.6 fF (23.9 to 31.4) | 0.501 nF | 52.4 pF | 0.554 nF |

The model puts vb_pr's wire capacitance on vdd too, which holds only if the track runs over or between vdd
shields; over the substrate its 52 pF would couple about 5% of a supply step onto the line. The tile's drawing
must shield it.

### Results

The generator's rows are the project's, beyond the specification; the locked rows still run on the bench
fixture. Figures from the final `.ci/run` at commit 580342c (its `make check`, every corner); the pixel rows run
the pixel with the extracted core at the far end of the array's lines (benches/generator_fixture.spice,
benches/ramps_generator.sp), and the generator is simulated from its schematic.

| Row | Limit | tt | ss_1v62_0c | ff_1v98_70c | fs_1v62_0c | ff_1v62_70c |
|---|---|---|---|---|---|---|
| threshold_on_generator, 10 pA / 1 nA | 12 to 15 points | 13.38 / 12.91 | 13.29 / 12.77 | 14.04 / 13.12 | 13.72 / 13.18 | 14.25 / 13.29 |
| threshold_off_generator, 10 pA / 1 nA | 12 to 15 points | 13.54 / 13.06 | 13.81 / 12.89 | 14.00 / 12.97 | 13.58 / 13.12 | 14.19 / 13.23 |
| biasgen_startup, lines off by more than 10% 1 ms after 1.62 V, ramps of 1 us and 10 ms | 0 | 0 | 0 | 0 | 0 | 0 |
| biasgen_stability, worst line's overshoot after a kick | at most 10% | 0.003 | 0.002 | 0.008 | 0.008 | 0.005 |
| biasgen_power | at most 10 uW | 6.89 | 5.08 | 9.75 | 6.85 | 7.77 |

On the bench's fixed 53 mV window the same thresholds run from 11.5 to 15.2 points over the corners; on the
generator they run from 12.8 to 14.3. What the lines give a pixel's unit devices at the far end, and vref and the
windows, as the generator's ramps bench prints them (10 pA):

| Figure | tt | ss_1v62_0c | ff_1v98_70c | fs_1v62_0c | ff_1v62_70c |
|---|---|---|---|---|---|
| ib_pr (nA) | 9.94 | 8.32 | 12.61 | 10.85 | 12.58 |
| ib_sf (nA) | 1.046 | 0.867 | 1.339 | 1.123 | 1.315 |
| ib_amp (nA) | 2.13 | 1.76 | 2.74 | 2.28 | 2.68 |
| ib_cmp (nA) | 1.063 | 0.877 | 1.371 | 1.136 | 1.343 |
| ib_refr (nA) | 0.221 | 0.183 | 0.288 | 0.238 | 0.283 |
| vref (V) | 0.896 | 0.902 | 0.905 | 0.936 | 0.904 |
| vref - von, voff - vref (mV) | 52.8, 52.8 | 48.1, 48.1 | 60.3, 60.3 | 48.6, 48.5 | 60.3, 60.3 |

The currents are PTAT and follow R's corner (high at ss, low at ff), from 0.83 to 1.34 times the bench values. The
buffered windows are within 0.3 mV of 0.833 U_T ln 8 at every corner. The line buffers' own offsets, from the
stability bench of the same run, are -0.3 to +0.4 mV on vb_pr, vb_sf, vb_amp and vb_cmp and +1.3 to +2.7 mV on
vb_refr, where the far pixel's unit carries 0.221 nA at tt against its master's 0.2 nA, so the refractory period
is about 10% shorter than on the bench; vref, von and voff share an offset of about -3 mV, which leaves the
windows alone.

A supply step of 20 mV with 1 us edges moves each line against its rail by at most, over the corners (the same
bench): vb_sf, vb_amp and vb_cmp 0.020 mV, vb_refr 0.039 mV, von and voff against vref 0.064 mV, all within their
budgets (0.1 mV, and 1 mV for the windows); vref 0.060 to 0.126 mV and vb_pr 0.103 to 0.127 mV, over their 0.05 mV
budgets (up to about 0.5 point). The moves are transient: 2 ms after the edge each line is back within 0.002 mV.
vref's comes from the reference's own current transient (0.035 to 0.051 mV with ideal PTAT currents); vb_pr's pair
is wide so that the line starts within 10% in 1 ms at ss, and a narrower pair that met the step missed the start-up
(design notes, section Shared bias generator). The array bench judges whether a supply step fires any pixel.

Over temperature the generator's window follows U_T, as the photoreceptor's slope does. Mean thresholds at tt and
1.8 V at 0 C and 70 C (`make temperature` at commit 580342c, extracted core, points):

| Threshold | Bench, 0 C | Bench, 70 C | Move | Generator, 0 C | Generator, 70 C | Move |
|---|---|---|---|---|---|---|
| ON, 10 pA | 14.77 | 12.20 | -2.57 | 13.41 | 13.92 | +0.51 |
| ON, 1 nA | 14.08 | 11.43 | -2.65 | 12.91 | 12.98 | +0.07 |
| OFF, 10 pA | 14.74 | 12.44 | -2.30 | 13.49 | 14.13 | +0.64 |
| OFF, 1 nA | 13.99 | 11.69 | -2.30 | 13.00 | 13.17 | +0.17 |

On the bench's fixed 53 mV window the thresholds fall by 2.3 to 2.65 points from 0 C to 70 C; on the generator
they move by 0.64 point at most. What is left at 10 pA is the leakage onto pd at 70 C, which dilutes the contrast
(design notes, section Below 10 pA).

The benches' prime holds each prime event by raising refr_long. On the array's load the refractory line takes 208
to 233 us to fall to twice its 20 pA level and 512 to 713 us to come back within 10% of 0.2 nA (a scratch deck of
the line on its load, schematic), within the prime's lead of 0.2 ms and its rest of 1 ms and more. The generator
is not drawn; its schematic holds about 2.5 mm2 of devices, most of it the reference's 1%-matched mirror units
and its resistors, an estimate from the devices' areas.

## Model

`ibazo/model.py` computes the mean ON and OFF thresholds from the window, both comparators' trip points, the
switch's injection step and the residue of the reset, the closed-loop gain of the differencing amplifier and the
slope of the photoreceptor and follower (d vsf / d ln I_ph). The model bench (`python3 -m ibazo.blocks --ramps`,
bench model of signoff/ibazo.toml) takes these from block runs at each corner on the extracted core: operating
points and a bisection of each threshold source at 10 pA, 100 pA and 1 nA, one reset on a ramp at vpr at each
current's ramp rate, 100 mismatch samples of the operating points at 100 pA, .noise at vpr, and .ac at vpr at
each current for the photoreceptor's cutoff (cutoff_10pA_hz, cutoff_100pA_hz, cutoff_1nA_hz). It then runs the
whole-pixel ramps at the three currents and prints model_error_on and model_error_off, the largest absolute
difference between the model's and the transistors' mean thresholds. The signed differences are printed as
difference_on_* and difference_off_*.

The spread over an array takes each sample's threshold from the same equations with that sample's reset level (the
amplifier's offset as it stays in the reset level), trip points (each comparator's offset) and slope, and adds in
power the injection step's mismatch and the C1/C2 ratio (from the kit's mismatch coefficients and the extracted
devices). The block decks instantiate the photoreceptor, follower and core in the pixel's order, so sample k draws
the devices of the pixel's sample k, and `-D model_seed=N` draws the samples as `signoff sim ... --seed N` does.
`python -m ibazo.budget --corner NAME` prints each term, their covariance over the samples and the total. At tt
(`python -m ibazo.budget --corner tt --run FOLDER` on the model bench's folder of the `make check` above), one point
is 3.93 mV at vdiff, and the model gives a sigma of 0.88 points for ON and 0.96 for OFF, most of it from the
comparators (2.5 and 2.7 mV) and the amplifier (2.6 mV). These draws differ from those before the masters left
the pixel (0.90 and 0.88), since the kit draws in netlist order and the masters now come first. A 100-sample sigma is known to about 7%; the design notes (section Model) compare the model with 100-sample
pixel runs on the same draws and on others. The model also gives the share of an array that misses a 20% step or
fires on a 5% step, and the rate of noise events from Rice's formula for the threshold crossings of the noise at
vdiff. The [datasheet](doc/datasheet.md) has these figures at every corner.

The pixel has no synthesised logic. The reset is a transistor circuit (cells/reset.spice), so there is no RTL,
Icarus test or OpenROAD flow, and its faults are planted in the transistors.

| Planted fault | Patch | Caught by |
|---|---|---|
| Cc of the photoreceptor returned to vss in place of vpr | tests/faults/photoreceptor_cc_to_vss.patch | photoreceptor_stability |
| photoreceptor load with W and L swapped | tests/faults/photoreceptor_load_width_length_swapped.patch | static_power |
| hold detector one inverter short | tests/faults/reset_detector_inverter_short.patch | startup |
| one C1 unit left off the va strap (layout) | tests/faults/c1_unit_off_va.patch | LVS of signoff/core.toml |

`signoff run signoff/core.toml` judges the drawn core alone and ends SIGNOFF PASS in the same CI run:

| Check | Result |
|---|---|
| drc | 0 errors in KLayout's deck and in Magic's full rules |
| lvs | netgen match against cells/core.spice |
| pex | 405.2 fF of extracted wiring |
| core_stability, extracted core alone, 10 mV step on vref in reset | 0% overshoot at all five corners (limit 10%) |
| faults | the planted layout fault (one C1 unit left off the va strap) fails LVS |

The benches' shortest runs at the four crossings of the specification's ranges that are not corners are in
doc/corners.md, from `make crossings` on the design of commit 36265d8. Every row was met there, the mode's rows
included. The 2x latency at 1 nA is longest at sf_1v62_70c, 18.0 us ON and 18.2 us OFF against the stretch of 20.

## Emulator card

System designers simulate event cameras with emulators that take a handful of pixel figures.
`python -m ibazo.card --corner NAME` prints ibazo's as command-line flags of v2e (`--flag value`) and ESIM
(gflags, `--flag=value`), then a table with each value's source, corner and netlist. It reads the last sign-off
run of signoff/ibazo.toml (build/signoff/ibazo, or `--run FOLDER`) and refuses a folder without report.json,
such as one that `signoff sim` leaves. `--iph` picks the photocurrent of the thresholds and the cutoff among
the model bench's three: 1e-11, 1e-10 (the default) and 1e-9 A.

| Flags | Figure | Run | Netlist |
|---|---|---|---|
| --pos_thres, --contrast_threshold_pos | transistor_on_*_points / 100 | model bench, whole-pixel ramps at --iph | extracted core |
| --neg_thres, --contrast_threshold_neg | transistor_off_*_points / 100 | model bench, whole-pixel ramps at --iph | extracted core |
| --sigma_thres | the larger of threshold_sigma_on and threshold_sigma_off, / 100 | the sigma rows, 30 samples at 100 pA | extracted core |
| --cutoff_hz | cutoff_*_hz, the 3 dB frequency of the transimpedance from pd to vpr (benches/model/bandwidth.sp) | model bench, .ac at --iph | schematic photoreceptor and follower |
| --leak_rate_hz | leak_rate_per_s, the drift of vdiff (a straight line over the 20 ms window) over its distance from the comparator threshold it drifts towards | idle row, 10 pA | extracted core |
| --shot_noise_rate_hz | noise_event_rate_per_s, ON and OFF | model bench, .noise at 100 pA | model |
| --refractory_period (s), --refractory_period_ns | capture_us, from each event until the reset switch stops conducting (vdiff leaving va, taken back along its 1 and 2 mV departures), beside refractory_us (to rst below 0.3 V) | refractory bench at 1 nA and the default ib_refr (row capture_default) | extracted core |

v2e takes one sigma for both polarities, so the card gives the larger. v2e's leak events are ON events; the card
says which polarity the drift of vdiff leads to. v2e scales its cutoff with intensity and takes --cutoff_hz at full
white, so --iph should be the photocurrent of the scene's white. It applies --shot_noise_rate_hz in the darkest
parts of the scene, while the card's rate is the model's at 100 pA. The pixel takes its new reference level
when the switch stops conducting, part way down the slow release, and an emulator when its refractory period
ends, so the card gives capture_us and not refractory_us.

The .ac cutoff at tt is 993 Hz at 10 pA, 9.35 kHz at 100 pA and 84.4 kHz at 1 nA (bench model_blocks, `signoff
sim`, schematic photoreceptor and follower), against 1.15, 11.4 and 112 kHz for one slow pole 1/(2 pi z0 Cc), with
z0 the transimpedance at low frequency from the same .ac and Cc = 40 fF. The other poles pull the cutoff further
below the estimate as the photocurrent rises.

Missing files or figures, or a photocurrent without a model bench run, end the card with one line on stderr that
names each of them, and exit status 1; an unknown corner ends it with exit status 2 and the list of known corners.
From the `make check` above, at tt and 100 pA:

    $ python -m ibazo.card --corner tt
    v2e:  --pos_thres 0.132 --neg_thres 0.135 --sigma_thres 0.0094 --cutoff_hz 9350 --leak_rate_hz 0.019 --shot_noise_rate_hz 9.3e-11 --refractory_period 0.000319
    ESIM: --contrast_threshold_pos=0.132 --contrast_threshold_neg=0.135 --refractory_period_ns=319000

    Corner tt, photocurrent 100 pA, sign-off run build/signoff/ibazo (verdict OPEN, signoff 1.6c).

    | Flag | Value | Source | Corner | Netlist |
    |---|---|---|---|---|
    | --pos_thres, --contrast_threshold_pos | 0.132 | transistor_on_100pA_points = 13.2 points, the model bench's whole-pixel ramps at 100 pA (spec/model/tt/command.log) | tt | extracted core |
    | --neg_thres, --contrast_threshold_neg | 0.135 | transistor_off_100pA_points = 13.49 points, the model bench's whole-pixel ramps at 100 pA (spec/model/tt/command.log) | tt | extracted core |
    | --sigma_thres | 0.0094 | threshold_sigma_off = 0.936 points, the larger of ON and OFF (ON 0.883), 30 samples at iph=1e-10 (spec/values.csv) | tt | extracted core |
    | --cutoff_hz | 9350 | cutoff_100pA_hz, .ac of the photoreceptor and follower at vpr (spec/model/tt/command.log) | tt | schematic |
    | --leak_rate_hz | 0.019 | leak_rate_per_s of the idle row at iph=1e-11, 20 ms: vdiff drifts +1.01 mV/s towards voff, OFF events, where v2e's leak events are ON events (spec/idle/tt_iph_1e-11/post.log) | tt | extracted core |
    | --shot_noise_rate_hz | 9.3e-11 | noise_event_rate_per_s, ON and OFF, from .noise at vpr at 100 pA (spec/model/tt/command.log) | tt | model |
    | --refractory_period, --refractory_period_ns | 0.000319, 319000 | capture_us = 319.4, from each event until the switch stops conducting (vdiff leaving va, taken back from its 1 and 2 mV departures), beside refractory_us = 415.1 to rst below 0.3 V; the refractory bench at the default ib_refr, row capture_default (spec/refractory/tt/post.log) | tt | extracted core |

## Core layout

The core is 151.15 x 39.14 um (5916 um2). From left to right it holds the capacitor array, a channel with va
and the reset switch, the differencing OTA, a channel of risers for vdiff, the supplies and vb_cmp, and the two
comparators stacked (OFF below, ON above), which set the outline; the place of the bias masters, which left the
core, is empty below the OTA.

![core layout](doc/core_layout.png)

| Part | How it is matched |
|---|---|
| capacitor array | 6 x 6 units of 4 x 4 um cap_mim_m3_1 at one pitch of 5.8 um. C2 sits at one of the four centre places and the 15 C1 units fill the rest of the inner 4 x 4, so the C1 centroid is 0.047 pitch from the array's centre. The outer ring of 20 dummies has both plates on vss. Top plates (va) are joined on metal4, bottom plates are on metal3 (vsf for C1, vdiff for C2). |
| OTA input pairs | a common-centroid quad, each device two fingers in ABBA over two rows |
| OTA mirrors | interdigitated, two fingers of 1 um per device in three diffusion islands (dummy A, B B, A dummy), with the end dummies on the rail; one nwell for each OTA's pfets |
| reset switch | beside va, with the va diffusions drawn at the schematic's areas (nfet 0.168 um2, pfet 0.232 um2) so that their leakages cancel |

va carries 30 fF of extracted wiring (16.5 fF of it to vsf, in parallel with C1) and vdiff 34 fF, from
`signoff extract signoff/core.toml core`, which puts the extracted C1/C2 ratio at about 14.97.

## Use

Every Python step runs in a virtual environment under build/venv, since Debian's own python3 is externally
managed. Two commands set it up and put its python first on PATH:

    make packages                       # build/venv with numpy, scipy, matplotlib, pytest and klayout
    . build/venv/bin/activate           # for python -m ibazo.budget and python -m ibazo.card

Every make target that needs the environment makes it first, and signoff/ibazo.toml runs the benches' post
scripts and the model bench with build/venv/bin/python.

    make sim CORNER=tt                  # ramps and steps at 10 pA, 100 pA and 1 nA: thresholds, latencies
    make mc CORNER=ss_1v62_0c SEED=7    # 30-sample mismatch run of the ramps at 100 pA: mean and sigma
    make layout extract                 # draw the core, extract and match it, rerun the ramps at 100 pA on it
    python -m ibazo.budget --corner ff_1v98_70c   # the spread budget term by term, from new block runs
    make datasheet                      # doc/datasheet.md and its plots, after make check and make curves
    python -m ibazo.card --corner tt    # v2e and ESIM flags from the last sign-off run
    make check                          # the test command: pytest, then signoff run on every configuration
    make curves                         # the datasheet's sweep, outside CI (about an hour at -j 4)
    make picture                        # doc/core_layout.png from the GDS
    make crossings                      # shortest benches at the crossings, outside CI: doc/corners.md
    make temperature                    # ramps on the bench and on the generator at tt, 0 C and 70 C, outside CI

build/gds/core.gds is built from layout/core.py by every target that needs it and is never committed.
`make curves` refuses a tree whose cells, benches, layout or signoff files differ from its commit, so that every
curve names a run of committed sources.
`make check` is what CI runs (`.ci/run`). It needs:

| Tool | Use |
|---|---|
| ngspice | every bench |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, SIGNOFF OPEN means that all that fails is listed in `signoff/pending` |
| Magic and netgen | DRC, extraction and LVS of the core, run by signoff |
| python3 (3.11 or later) with its venv module | build/venv, into which `make packages` installs numpy, scipy, matplotlib, pytest and klayout for the extractor, the model and budget, the card, the plots and datasheet, their tests and the layout script |
| the SKY130 kit under $PDK_ROOT | nfet_01v8, pfet_01v8 and their low-threshold pfet and nfet, cap_mim_m3_1, res_high_po and the DRC decks |

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE file a block; pixel.spice wires the four blocks, masters.spice holds the bench's bias masters, biasgen.spice the shared bias generator with its reference (ptat.spice) and buffers (line_buffer.spice, reference_buffer.spice) |
| layout/ | core.py, the klayout.db script of the drawn core, and picture.py for its PNG |
| benches/ | ngspice decks, one a bench, and the includes that they share (fixture, bias currents, photodiode, references, prime, ramp set, ramp rate, reference step, and for the generator its fixture, the array's line loads, the line sense devices and the lines' measure); benches/model holds the model's block decks |
| ibazo/ | the raw-file reader and the threshold and latency extractor that the benches run as post scripts, the model (model.py), its bench (blocks.py) and budget, the curves sweep, the reader of a sign-off run folder (signoff_run.py), plots and datasheet writer, the emulator card and the crossings report |
| tests/ | tests of the extractor, model, budget, curves and datasheet; tests/cases holds synthetic inputs and the scripts that write them; tests/faults holds the planted faults |
| signoff/ | the pixel and core configurations, the locked limits and the list of open items |
| crossings/ | the configurations of `make crossings` and `make temperature`, outside signoff/ so that CI does not run them |
| doc/ | the datasheet and its plots, design review, design notes, the crossings table and the layout picture |

## Bias and references

The pixel takes its biases as gate voltages on the lines vb_pr, vb_sf, vb_amp, vb_cmp and vb_refr, which every
pixel of an array shares. On the bench, bench currents enter the diode-connected masters of cells/masters.spice,
outside the pixel, and the masters' gates are the lines; in an array the shared bias generator drives them
(section Shared bias generator). The references come from bench sources through 100 kOhm each. Every bench takes
the bias values from one include, benches/biases.spice, and the references from benches/references.spice.

| Port | Bench value | Master and ratio |
|---|---|---|
| vb_pr | ib_pr, 10 nA pulled out | pfet master, 1:1 photoreceptor load |
| vb_sf | ib_sf, 1 nA pushed in | nfet master, 1:5 follower sink |
| vb_amp | ib_amp, 2 nA pushed in; 4 nA at ib_refr of 2 nA and more | nfet master, 1:5 amplifier tail |
| vb_cmp | ib_cmp, 1 nA pushed in | nfet master, 1:10 into each comparator tail |
| vb_refr | ib_refr, 0.2 nA pushed in; 20 pA to 4 nA in the refractory mode | nfet master, 1:1 hold ramp, and half of ib_refr into each of the two release limiters |
| vref | 0.90 V | amplifier reference and reset level |
| von, voff | vref - 53 mV, vref + 53 mV | comparator thresholds |

The bench photodiode is 40 fF in parallel with the photocurrent and a dark current of 1 fA at 27 C
that doubles every 8 C.

## Simulator settings

`signoff/ibazo.toml` and `signoff/core.toml` set these ngspice options for every bench:

| Option | Value | Reason |
|---|---|---|
| gmin | 1e-15 | BSIM4 puts gmin across every junction; the default 1e-12 S moves the amplifier's floating input by about 6 mV/ms |
| chgtol, abstol, vntol | 1e-16, 1e-14, 1e-7 | the logic nodes hold about 1e-15 C and idle keepers carry pA; with the defaults a latch with no input flipped within one long step |
| reltol | 1e-4 | 1e-3 is 0.9 mV on vdiff, as large as the switch's injection step |
| trtol, method | 1, gear | tighter step control; trapezoidal integration rang between stacked devices |

The event benches also limit the time step to 1 us.
