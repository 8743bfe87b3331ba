| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ON threshold sigma at 100 pA, mismatch, every corner, extracted core | at most 2.5 | 0.94 | points | tt | 0.9 | 0.94 | met on the schematic |
| ON threshold sigma at 100 pA, stretch | at most 1.5 | 0.94 | points | tt | 0.9 | 0.94 | met on the schematic (stretch) |
| OFF threshold sigma at 100 pA, mismatch, every corner, extracted core | at most 2.5 | 0.84 | points | tt | 0.8 | 0.84 | met on the schematic |
| OFF threshold sigma at 100 pA, stretch | at most 1.5 | 0.84 | points | tt | 0.8 | 0.84 | met on the schematic (stretch) |
| ON threshold at 10 pA and 1 nA | at least 10, at most 25 | 13.4 | points | tt | 12 | 13.4 | met on the schematic |
| OFF threshold magnitude at 10 pA and 1 nA | at least 10, at most 25 | 14.4 | points | tt | 13 | 14.4 | met on the schematic |
| ON latency for a 2x step up at 1 nA, extracted core | at most 100 | 17.4 | us | tt | 17 | 17.4 | met on the schematic |
| ON latency at 1 nA, stretch | at most 20 | 17.4 | us | tt | 17 | 17.4 | met on the schematic (stretch) |
| OFF latency for a 2x step down at 1 nA, extracted core | at most 100 | 17.9 | us | tt | 17.5 | 17.9 | met on the schematic |
| OFF latency at 1 nA, stretch | at most 20 | 17.9 | us | tt | 17.5 | 17.9 | met on the schematic (stretch) |
| events in 20 ms of constant 10 pA after settling | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| rms noise at the photoreceptor output, 1 Hz to 1 MHz, at 100 pA, .noise plus reset kT/C (estimate) | at most 1 | 0.54 | mV | tt | 0.5 | 0.54 | met on the schematic |
| differencing amplifier overshoot in its reset (unity-gain) loop on a small reference step | at most 10 | 0 | % | tt | 0 | 0 | met on the schematic |
| model ON threshold against the transistors, worst of 10 pA, 100 pA and 1 nA | at most 2 | 0.9 | points | tt | 0.5 | 0.9 | met on the schematic |
| model OFF threshold against the transistors, worst of 10 pA, 100 pA and 1 nA | at most 2 | 1 | points | tt | 0.6 | 1 | met on the schematic |
| wrong responses to the step set, every corner | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| photoreceptor overshoot on a small photocurrent step, worst of up and down | at most 20 | 2.6 | % | tt | 0.01 | 2.6 | met on the schematic |
| wrong behaviours after power-up with the reset latch starting in either state: events after settling, or no event on a following 2x step | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| refractory mode beyond the specification: event to reopened switch (rst below 0.3 V) at the largest ib_refr | at most 25 | 20.4 | us | tt | 20 | 20.4 | met on the schematic |
| refractory mode beyond the specification: event to reopened switch at the smallest ib_refr | at least 2000 | 3004 | us | tt | 3000 | 3004 | met on the schematic |
| refractory mode beyond the specification: event to the switch's last conduction (vdiff leaves va) at the default ib_refr, the reset hold that the auto-zero needs | at least 60 | 275.2 | us | tt | 272 | 275.2 | met on the schematic |
| refractory mode beyond the specification: ON threshold at 10 pA and 1 nA at the largest ib_refr | at least 10, at most 25 | 13.6 | points | tt | 12.1 | 13.6 | met on the schematic |
| refractory mode beyond the specification: OFF threshold magnitude at 10 pA and 1 nA at the largest ib_refr | at least 10, at most 25 | 14.1 | points | tt | 13 | 14.1 | met on the schematic |
| refractory mode beyond the specification: wrong responses to the step set at the largest ib_refr | at most 0 | 0 | events | tt | 0 | 0 | met on the schematic |
| shared bias generator beyond the specification: ON threshold at 10 pA and 1 nA with the pixel on the generator's lines at the far end of the array's load | at least 12, at most 15 | 13.9 | points | tt | 13.1 | 13.9 | met on the schematic |
| shared bias generator beyond the specification: OFF threshold magnitude at 10 pA and 1 nA with the pixel on the generator's lines | at least 12, at most 15 | 14.3 | points | tt | 13.4 | 14.3 | met on the schematic |
| bias generator start-up from supply ramps of 1 us and 10 ms: biases missing or wrong after settling | at most 0 | 0 | failures | tt | 0 | 0 | met on the schematic |
| overshoot of each reference and bias buffer of the generator on a load step | at most 10 | 1.4 | % | tt | 1 | 1.4 | met on the schematic |
| shared bias generator beyond the specification: its supply power after start-up, the lines on the array's load | at most 10 | 6.4 | uW | tt | 6 | 6.4 | met on the schematic |
| static power at 100 pA, bias masters included | at most 220 | 141.5 | nW | tt | 141.5 | 141.5 | met on the schematic |
