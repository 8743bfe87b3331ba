.subckt reference_buffer reference line ptat_p vdd vss params: tail=10
* tail from the PTAT pfet unit
XMtail tail ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 m={tail} ad=4.64 as=4.64 pd=32.58 ps=32.58
* Low-threshold pfet pair, own well on the tail: a regular pfet leaves the tail no headroom at 1.62 V and 0.95 V in.
XMin_reference left reference tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMin_line line line tail tail sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet mirror on vss, the line's rail; a pfet mirror on vdd moved vref by 0.3 mV on a 20 mV step
XMmirror_diode left left vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmirror_out line left vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slew helper: a quarter copy of the diode's current against a twentieth of the tail holds its gate low until
* the reference's side carries less than 20% of the tail (the line 45 mV or more low).
XMsense boost left vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_load boost ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 m={tail / 20} ad=4.64 as=4.64 pd=32.58 ps=32.58
* pull-up follower, off in operation
XMhelper vdd boost line vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends reference_buffer
