.subckt reference_buffer reference line ptat_p vdd vss params: tail=20
* tail from the PTAT pfet unit at a quarter of its area (6 to 9% more current), a light load on ptat_p
XMtail tail ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 m={tail} ad=2.32 as=2.32 pd=16.58 ps=16.58
* Low-threshold pfet pair, own well on the tail: a regular pfet leaves the tail no headroom at 1.62 V and 0.95 V in.
XMin_reference left reference tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMin_line line line tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet mirror on vss, the line's rail; a pfet mirror on vdd moved vref by 0.3 mV on a 20 mV step
XMmirror_diode left left vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m={2 * tail / 5} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMmirror_out line left vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 m={2 * tail / 5} ad=0.29 as=0.29 pd=2.58 ps=2.58
* Slew helpers, as in line_buffer_n: eighth copies of the diode against 40% and 60% of the tail; tail 20
XMsense_up up_sense left vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_down down_sense left vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMload_up up_sense ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* one and a half tail units
XMload_down down_sense ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
* pull-up follower, off in operation
XMhelper_up vdd up_sense line vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down, off in operation
XMinvert_p down_gate down_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMinvert_n down_gate down_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMhelper_down line down_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends reference_buffer
