# make curves

Written by `make curves` (ibazo/curves.py) at commit abc1234. Every run is synthetic.
