.subckt masters vb_pr vb_sf vb_amp vb_cmp vb_refr vdd vss
* photoreceptor load's unit, 1:1
XMpr vb_pr vb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one follower sink unit, 1:5
XMsf vb_sf vb_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two amplifier tail units, 1:5
XMamp0 vb_amp vb_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp1 vb_amp vb_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one comparator tail unit, 1:10 into each tail, since 2 nA tails took 16 us of the latency
XMcmp vb_cmp vb_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ramp sink's unit, 1:1; the release source is half of it
XMrefr vb_refr vb_refr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends masters
