* Two flavours of one block: line_buffer_n drives an nfet gate line and refers it to vss,
* line_buffer_p drives a pfet gate line and refers it to vdd. tail counts 10 nA units of the PTAT copy.
* Slew helpers: a copy of the mirror diode's current against a fixed share of the tail turns a helper on
* while the diode carries less than 40% of the tail (the line some 14 mV short of the master) and another
* while it carries more than 60% (the line past it); between them the loop alone settles the line.

.subckt line_buffer_n master line ptat_p vdd vss params: tail=40 pair_w=16 pair_l=8
* tail from the PTAT pfet unit at a quarter of its area (6 to 9% more current), a light load on ptat_p
XMtail tail ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m={tail} ad=2.32 as=2.32 pd=16.58 ps=16.58
* Low-threshold pfet pair, own well on the tail: a regular pfet took 1.12 V at ss_1v62_0c and left the tail 60 mV.
XMin_master left master tail tail sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29 * pair_w} as={0.29 * pair_w}
+ pd={2 * pair_w + 0.58} ps={2 * pair_w + 0.58}
XMin_line line line tail tail sky130_fd_pr__pfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29 * pair_w} as={0.29 * pair_w}
+ pd={2 * pair_w + 0.58} ps={2 * pair_w + 0.58}
* Low-threshold nfet mirror on vss, the line's only rail: its diode sits near the line, and the regular one left the
* pair's master side no drain voltage with master_refr at 139 mV (20 pA, ff_1v98_70c), 54 mV of offset.
XMmirror_diode left left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={2 * tail / 5} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmirror_out line left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={2 * tail / 5} ad=0.29 as=0.29 pd=2.58 ps=2.58
* sixteenth copies of the diode, fingers of its own size (a narrower copy carried far less); tail a multiple of 40
XMsense_up up_drain left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={tail / 40} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_down down_drain left vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 m={tail / 40} ad=0.29 as=0.29 pd=2.58 ps=2.58
* Cascodes from the tail hold the copies' drains near the diode's: without them the copies ran at about 1 V
* at ff_1v98_70c, carried more, and the sense nodes hung half way, where the inverters drew 3 uA.
XMcascode_up up_sense tail up_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcascode_down down_sense tail down_drain vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_up up_sense ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m={tail / 40} ad=2.32 as=2.32 pd=16.58 ps=16.58
* one and a half tail units each
XMload_down down_sense ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 m={tail / 40} ad=3.48 as=3.48 pd=24.58 ps=24.58
* pull-up follower, off in operation
XMhelper_up vdd up_sense line vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, off in operation
XMinvert_p down_gate down_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvert_n down_gate down_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhelper_down line down_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends line_buffer_n

.subckt line_buffer_p master line ptat_n vdd vss params: tail=20
* tail from the PTAT nfet unit
XMtail tail ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 m={tail} ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet pair, wide for weak inversion: at w=8 the pixel unit on vb_pr was 11.7% off 1 ms after a 1 us ramp
* at ss_1v62_0c; the wide pair doubles the line's move on a supply step (0.11 mV against 0.03 mV at tt)
XMin_master left master tail vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMin_line line line tail vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
* pfet mirror on vdd: the line's only rail
XMmirror_diode left left vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmirror_out line left vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* quarter copies of the diode, one finger each; tail a multiple of 20
XMsense_down down_sense left vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_up up_sense left vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_down down_sense ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 m={tail / 10} ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_up up_sense ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 m={3 * tail / 20} ad=2.32 as=2.32 pd=16.58 ps=16.58
* Pull-down, off in operation: a pfet follower to vss stopped near 0.9 V at ss, short of the line.
XMinvert_down_p down_gate down_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvert_down_n down_gate down_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhelper_down line down_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up, off in operation
XMinvert_up_p up_gate up_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvert_up_n up_gate up_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhelper_up line up_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends line_buffer_p
