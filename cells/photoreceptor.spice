.subckt photoreceptor pd vpr vb_pr vdd vss
* feedback, W/L 1 for weak inversion at 1 nA (slope moves 4% from 10 pA to 1 nA, 10% at W/L 1/8)
* its 1.16 um2 source leaks onto pd at 70 C, 4% off the slope at 10 pA
XMfb vdd vpr pd vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gain stage, narrow to keep vpd high for the follower sink
* A small gate on pd keeps the damping.
XMgain vpr pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* load, long for flicker, 1:1 with its master
XMload vpr vb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cc 40 fF splits the poles and sets the shot noise
* Its metal3 bottom plate goes on vpr, away from pd.
XCc pd vpr sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32
* Cout 80 fF limits the gain stage's noise bandwidth
XCout vpr vss sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
* wire estimate
Cwire_pd pd vss 1f
* wire estimate
Cwire_vpr vpr vss 1f
.ends photoreceptor
