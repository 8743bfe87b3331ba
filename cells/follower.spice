.subckt follower vpr vsf vb_sf vdd vss
* source follower, wide for weak inversion and a low vgs at 5 nA
XMsf vdd vpr vsf vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sink, five master units, 8 um2 each for matching
XMsink1 vsf vb_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink2 vsf vb_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink3 vsf vb_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink4 vsf vb_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsink5 vsf vb_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wire estimate
Cwire_vsf vsf vss 1f
.ends follower
