.subckt comparator inp inn out nbias vdd vss

Xota inp inn stage nbias vdd vss ota
* wire estimate
Cwire_stage stage vss 2f

* inverter, small gates so that the stage slews fast
* pfet long enough that it does not leak with the stage at vdd (ff, 70 C)
XMinvp out stage vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.35 ad=0.174 as=0.174 pd=1.78 ps=1.78
* weak nfet raises the trip point and limits shoot-through
XMinvn out stage vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
