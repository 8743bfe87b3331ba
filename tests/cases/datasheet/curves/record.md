# make curves

Synthetic, written by tests/cases/make_datasheet_case.py in the form of `make curves` (ibazo/curves.py) at commit abc1234. No run is real.
