.subckt ptat master_pr master_sf master_amp master_cmp master_refr ptat_p ptat_n refr_long vdd vss params: ib_refr=0.2n ib_amp=2n
* Units at 27 C: nfet w=8 l=12 on ptat_n and pfet w=16 l=16 on ptat_p carry 10 nA each,
* sized for 1% matching of one copy.

* reference, I = U_T ln(8) / R
* diode side, ten units
XN1 n1 ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10
* eight times wider, on R
XN2 n2 ptat_n nr vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=80
* R in four equal segments
XR1 nr r1 vss sky130_fd_pr__res_high_po_0p35 l=160
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=160
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=160
XR4 r3 vss vss sky130_fd_pr__res_high_po_0p35 l=160
* nfet cascodes
XNC1 ptat_n vcn n1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
* as small as NC1: its drain junction couples vss into ptat_p on a supply step
XNC2 ptat_p vcn n2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10
* pfet mirror and its cascodes
XP1 p1 ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10
XP2 p2 ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=10
XPC1 ptat_n vcp p1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10
XPC2 ptat_p vcp p2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=10
* holds ptat_p to vdd through supply edges
XCp ptat_p vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=40

* cascode biases
* Their feeds are not cascoded: a few %/V on a bias moves it by well under a mV.
XPfeedn vcn ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Narrow and long, two in series: high current density sets the mirrors' drains at about
* 6 U_T and N2's at 4 U_T. w=0.42 at l=20 fails the kit's Pclm check at ss.
XMvcn vcn vcn vcn_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMvcn2 vcn_mid vcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNfeedp vcp ptat_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMvcp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* start-up
* x follows vdd through Cx while the reference is off
XCx x vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* holds x up on slow ramps, at its off leakage
XPleak x vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pulls x down once the reference runs
XNdetect x ptat_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick the mirror and the pfet cascodes on
XNkick ptat_p x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNkickc vcp x vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master_pr, 10 nA
XNpr npr ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow: its drain junction couples vss into master_pr
XNprc master_pr vcn npr vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpr master_pr master_pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds master_pr to vdd through supply edges
XCpr master_pr vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* 1 nA pfet units
XNb nb ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow: its drain junction couples vss into pb
XNbc pb vcn nb vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds pb to vdd through supply edges
XCpb pb vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XPbc pb vcp pbs vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPb pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=10

* master_sf, 1 nA
XPsf sfs pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsfc master_sf vcp sfs vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMsf master_sf master_sf vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds master_sf to vss through supply edges, as the next two
XCsf master_sf vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* master_cmp, 1 nA
XPcmp cmps pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPcmpc master_cmp vcp cmps vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
XMcmp master_cmp master_cmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCcmp master_cmp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* master_amp, ib_amp in 1 nA units
XPamp amps pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={ib_amp/1n}
XPampc master_amp vcp amps vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18 m={ib_amp/1n}
XMamp1 master_amp master_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMamp2 master_amp master_amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCamp master_amp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* 1 nA nfet units
XPd pd1 ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPdc nd vcp pd1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XNdc nd vcn nds vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNd nds nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10

* 10 pA pfet units, from 1 nA
XNk nk nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNkc pc vcn nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPcc pc vcp pcs vdd sky130_fd_pr__pfet_01v8 w=0.8 l=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
* small units: their gate area slows the start
XPc pcs pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=100

* master_refr: ib_refr in 10 pA units, or two units while refr_long is high
XPrefr rs pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m={ib_refr/10p}
* wide for 4 nA
XPrefrc rm vcp rs vdd sky130_fd_pr__pfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=6.98 ps=6.98
XPlong ls pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=2
XPlongc rl vcp ls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Each copy runs on and is steered between master_refr and a replica of it, so that its
* drain hardly moves; the switches are equal, so that their gate charges cancel.
XPinv refr_short refr_long vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNinv refr_short refr_long vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSm rm refr_short master_refr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDm rm refr_long dump_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSl rl refr_long master_refr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDl rl refr_short dump_l vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMdm dump_m dump_m vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdl dump_l dump_l vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrefr master_refr master_refr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ptat
