# synthetic, written by tests/cases/make_datasheet_case.py

## Bias and references

| Port | Bench value | Master and ratio |
|---|---|---|
| vb_pr | ib_pr, 10 nA pulled out | pfet master, 1:1 photoreceptor load |
| vb_sf | ib_sf, 1 nA pushed in | nfet master, 1:5 follower sink |
| vb_amp | ib_amp, 2 nA pushed in | nfet master, 1:5 amplifier tail |
| vb_cmp | ib_cmp, 1 nA pushed in | nfet master, 1:10 into each comparator tail |
| vb_refr | ib_refr, 0.2 nA pushed in | nfet master, 1:1 hold ramp |
| vref | 0.90 V | amplifier reference and reset level |
| von, voff | vref - 53 mV, vref + 53 mV | comparator thresholds |

## Shared bias generator

| Line | Per pixel (fF) | Array and wire (nF) |
|---|---|---|
| vb_pr | 55.6 | 0.96 |
| vref | 24.8 | 0.46 |
