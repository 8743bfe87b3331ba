* Two flavours of one block: line_buffer_n drives an nfet gate line and refers it to vss,
* line_buffer_p drives a pfet gate line and refers it to vdd. tail counts 10 nA units of the PTAT copy.

.subckt line_buffer_n master line ptat_p vdd vss params: tail=20
* tail from the PTAT pfet unit
XMtail tail ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 m={tail} ad=4.64 as=4.64 pd=32.58 ps=32.58
* pfet pair, own well on the tail so that the input reaches down to an nfet gate voltage
XMin_master left master tail tail sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMin_line line line tail tail sky130_fd_pr__pfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* nfet mirror on vss, the line's only rail; wide, so that its diode sits near the line (w=4 l=8 left 5 mV of offset)
XMmirror_diode left left vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m={tail / 10} ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmirror_out line left vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 m={tail / 10} ad=1.16 as=1.16 pd=8.58 ps=8.58
* Slew helper: a quarter copy of the diode's current against a twentieth of the tail holds its gate low until
* the master's side carries less than 20% of the tail, that is the line some 45 mV or more below the master.
XMsense boost left vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 m={tail / 10} ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_load boost ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 m={tail / 20} ad=4.64 as=4.64 pd=32.58 ps=32.58
* pull-up follower, off in operation
XMhelper vdd boost line vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends line_buffer_n

.subckt line_buffer_p master line ptat_n vdd vss params: tail=20
* tail from the PTAT nfet unit
XMtail tail ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 m={tail} ad=2.32 as=2.32 pd=16.58 ps=16.58
* nfet pair
XMin_master left master tail vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMin_line line line tail vss sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet mirror on vdd: the line's only rail
XMmirror_diode left left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMmirror_out line left vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* slew helper, as in line_buffer_n with the rails swapped
XMsense boost left vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsense_load boost ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 m={tail / 20} ad=2.32 as=2.32 pd=16.58 ps=16.58
* pull-down follower, off in operation
XMhelper vss boost line vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends line_buffer_p
