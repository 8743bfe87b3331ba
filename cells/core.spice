.include ota.spice
.include caparray.spice
.include comparator.spice

.subckt core vsf vref von voff rst rst_b vdiff on_raw off_raw vb_amp vb_cmp vdd vss

* differencing amplifier
Xamp vref va vdiff vb_amp vdd vss ota
Xcaps vsf va vdiff vss caparray

* reset switch, nfet minimum size
XMresetn va rst vdiff vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.168 as=0.1218 pd=1.64 ps=1.42
* pfet width for equal overlap injection
* va diffusions sized for equal junction leakage at 70 C
XMresetp va rst_b vdiff vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* comparators
Xon vdiff von on_raw vb_cmp vdd vss comparator
Xoff voff vdiff off_raw vb_cmp vdd vss comparator

.ends core
