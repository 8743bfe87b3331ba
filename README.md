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

More light raises vpr, and the inverting differencing amplifier turns that into a fall of vdiff.
An ON event is vdiff falling below von = vref - 60 mV, an OFF event vdiff rising above
voff = vref + 60 mV. Each event sets a latch in the reset block, which closes the switch across C2
for the hold time, set by ib_hold on a 45 fF ramp capacitor. The amplifier then sits in unity gain, and C1 stores the
follower's level with the amplifier's offset (auto-zeroing), so vdiff answers only to the change of
light since the last event. The blocks are hand-written SPICE under `cells/`, one block a file.

## Results

Every figure below is from the schematic (no layout is drawn yet), made by
`signoff run signoff/ibazo.toml` at the three corners of the specification: tt (1.8 V, 27 C),
ss_1v62_0c and ff_1v98_70c. The mismatch rows use 30 fixed-seed samples at each corner.

| Row | Limit | tt | ss_1v62_0c | ff_1v98_70c |
|---|---|---|---|---|
| threshold_sigma_on, 100 pA, 30 samples | at most 2.5 points (stretch 1.5) | 0.88 | 0.95 | 0.85 |
| threshold_sigma_off, 100 pA, 30 samples | at most 2.5 points (stretch 1.5) | 1.02 | 1.04 | 0.97 |
| threshold_on, 10 pA / 1 nA | 10 to 25 points | 13.4 / 13.7 | 14.9 / 14.7 | 12.0 / 12.3 |
| threshold_off, 10 pA / 1 nA | 10 to 25 points | 15.0 / 14.1 | 16.5 / 15.1 | 13.2 / 12.5 |
| latency_on_2x, 1 nA | at most 100 us (stretch 20) | 25.0 | 25.3 | 24.9 |
| latency_off_2x, 1 nA | at most 100 us (stretch 20) | 24.3 | 24.8 | 24.1 |
| idle_events, 10 pA for 20 ms | 0 events | 0 | 0 | 0 |
| noise_vpr, 100 pA, estimate from .noise and kT/C | at most 1.0 mV | 0.56 | 0.50 | 0.65 |
| static_power, 100 pA | at most 220 nW, at tt | 99.4 | | |
| function_tt and function, 10 pA, 100 pA, 1 nA | 0 wrong responses | 0 | 0 | 0 |
| photoreceptor_stability, worst of 10 pA to 1 nA | at most 20% | 2.2 | 1.4 | 3.3 |
| amplifier_stability | at most 10% | 0 | 0 | 0 |
| startup, latch forced set and cleared | 0 wrong | 0 | 0 | 0 |
| model_error_on, model_error_off | at most 2 points | not built | | |

Both stretch latency rows are missed, by about 5 us, and the model rows wait for the model. The full
list of open items, with their reasons, is `signoff/pending`; signoff prints it on every run.

## Use

    make sim CORNER=tt                  # ramps and steps at 10 pA, 100 pA and 1 nA: thresholds, latencies
    make mc CORNER=ss_1v62_0c SEED=7    # 30-sample mismatch run of the ramps at 100 pA: mean and sigma
    make check                          # the test command: pytest, then signoff run on every configuration

`make check` is what CI runs (`.ci/run`). It needs:

| Tool | Use |
|---|---|
| ngspice | every bench |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, SIGNOFF OPEN means that all that fails is listed in `signoff/pending` |
| Python 3.11 with numpy, scipy, matplotlib, pytest | the extractor and its tests (`make check` installs missing packages) |
| the SKY130 kit under $PDK_ROOT | nfet_01v8, pfet_01v8, cap_mim_m3_1 |

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE file a block; pixel.spice wires the four blocks |
| benches/ | ngspice decks, one a bench, and the fixture that the pixel benches share |
| ibazo/ | the raw-file reader and the threshold and latency extractor that the benches run as post scripts |
| tests/ | extractor tests; tests/cases holds synthetic raw files written by tests/cases/make_cases.py |
| signoff/ | the signoff configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |

## Bias and references

Biases enter as bench currents into diode-connected masters, since the array's bias generator lies
outside the pixel. The references come from bench sources through 100 kOhm each.

| Port | Bench value | Master and ratio |
|---|---|---|
| ib_pr | 10 nA pulled out | pfet master, 1:1 photoreceptor load |
| ib_sf | 1 nA pushed in | nfet master, 1:5 follower sink |
| ib_amp | 2 nA pushed in | nfet master, 1:5 amplifier tail |
| ib_cmp | 1 nA pushed in | nfet master, 1:2 into each comparator tail |
| ib_hold | 0.5 nA pushed in | nfet master, 1:1 hold ramp |
| vref | 0.90 V | amplifier reference and reset level |
| von, voff | vref - 60 mV, vref + 60 mV | comparator thresholds |

The bench photodiode is 40 fF in parallel with the photocurrent and a dark current of 1 fA at 27 C
that doubles every 8 C.

## Simulator settings

`signoff/ibazo.toml` sets these ngspice options for every bench:

| Option | Value | Reason |
|---|---|---|
| gmin | 1e-15 | BSIM4 puts gmin across every junction; the default 1e-12 S moves the amplifier's floating input by about 6 mV/ms |
| chgtol, abstol, vntol | 1e-16, 1e-14, 1e-7 | the logic nodes hold about 1e-15 C and idle keepers carry pA; with the defaults a latch with no input flipped within one long step |
| reltol | 1e-4 | 1e-3 is 0.9 mV on vdiff, as large as the switch's injection step |
| trtol, method | 1, gear | tighter step control; trapezoidal integration rang between stacked devices |

The event benches also limit the time step to 1 us.
