.include ptat.spice
.include line_buffer.spice
.include reference_buffer.spice

.subckt biasgen vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff refr_long vdd vss params: ib_refr=0.2n ib_amp=2n

Xptat master_pr master_sf master_amp master_cmp master_refr ptat_p ptat_n refr_long vdd vss ptat
+ ib_refr={ib_refr} ib_amp={ib_amp}

* gate lines; tails near 0.2 uA per nF of the array's line (benches/array_lines.spice), more on vb_refr
Xbuffer_pr master_pr vb_pr ptat_n vdd vss line_buffer_p tail=20
* wide pairs, in weak inversion for start-up within 1 ms
Xbuffer_sf master_sf vb_sf ptat_p vdd vss line_buffer_n tail=40 pair_w=64 pair_l=8
Xbuffer_amp master_amp vb_amp ptat_p vdd vss line_buffer_n tail=40 pair_w=96 pair_l=8
Xbuffer_cmp master_cmp vb_cmp ptat_p vdd vss line_buffer_n tail=80 pair_w=32 pair_l=4
* Short pair: master_refr carries 20 pA while refr_long is high, and the gate of a w=16 l=8 pair slowed its
* switching to about 1 ms.
Xbuffer_refr master_refr vb_refr ptat_p vdd vss line_buffer_n tail=40 pair_w=16 pair_l=4

* vref: a diode near its zero-temperature point plus a PTAT drop, both on vss
* ten PTAT pfet units, cascoded as the PTAT's mirror
XMref_source ref_cascode ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 m=10 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMref_cascode vref_level cascode_p ref_cascode vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 12 segments of the PTAT's R, 3 V_R (about 190 mV at 27 C)
XRref0 vref_level ref_r1 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref1 ref_r1 ref_r2 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref2 ref_r2 ref_r3 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref3 ref_r3 ref_r4 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref4 ref_r4 ref_r5 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref5 ref_r5 ref_r6 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref6 ref_r6 ref_r7 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref7 ref_r7 ref_r8 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref8 ref_r8 ref_r9 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref9 ref_r9 ref_r10 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref10 ref_r10 ref_r11 vss sky130_fd_pr__res_high_po_0p35 l=160
XRref11 ref_r11 ref_diode vss sky130_fd_pr__res_high_po_0p35 l=160
* narrow long nfet, about 0.71 V and flat within 5 mV over 0 to 70 C at 100 nA
XMref_diode ref_diode ref_diode vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* cascode biases, replicas of the PTAT's own, so that every copy sees the drain voltage of its mirrors
XMfeed_n cascode_n ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcascode_n cascode_n cascode_n cascode_n_mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMcascode_n2 cascode_n_mid cascode_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMfeed_p cascode_p ptat_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcascode_p cascode_p cascode_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* windows: one PTAT unit (Iw, I/10) through Rw above and below vref; Rw is 33 segments of l=161.5 (8.33 R),
* so that the window is 0.833 I R, 53 mV at 27 C
* The same current passes both resistors, so the string adds no current to vref_level.
XMwindow_source window_cascode ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Cascoded as the PTAT's mirror: at a larger drain voltage the copy carried 4% more than I/10.
XMwindow_cascode window_off cascode_p window_cascode vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRoff0 window_off off1 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff1 off1 off2 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff2 off2 off3 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff3 off3 off4 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff4 off4 off5 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff5 off5 off6 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff6 off6 off7 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff7 off7 off8 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff8 off8 off9 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff9 off9 off10 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff10 off10 off11 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff11 off11 off12 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff12 off12 off13 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff13 off13 off14 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff14 off14 off15 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff15 off15 off16 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff16 off16 off17 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff17 off17 off18 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff18 off18 off19 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff19 off19 off20 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff20 off20 off21 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff21 off21 off22 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff22 off22 off23 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff23 off23 off24 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff24 off24 off25 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff25 off25 off26 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff26 off26 off27 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff27 off27 off28 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff28 off28 off29 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff29 off29 off30 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff30 off30 off31 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff31 off31 off32 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRoff32 off32 vref_level vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon0 vref_level on1 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon1 on1 on2 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon2 on2 on3 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon3 on3 on4 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon4 on4 on5 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon5 on5 on6 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon6 on6 on7 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon7 on7 on8 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon8 on8 on9 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon9 on9 on10 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon10 on10 on11 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon11 on11 on12 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon12 on12 on13 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon13 on13 on14 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon14 on14 on15 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon15 on15 on16 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon16 on16 on17 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon17 on17 on18 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon18 on18 on19 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon19 on19 on20 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon20 on20 on21 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon21 on21 on22 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon22 on22 on23 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon23 on23 on24 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon24 on24 on25 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon25 on25 on26 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon26 on26 on27 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon27 on27 on28 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon28 on28 on29 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon29 on29 on30 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon30 on30 on31 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon31 on31 on32 vss sky130_fd_pr__res_high_po_0p35 l=161.5
XRon32 on32 window_on vss sky130_fd_pr__res_high_po_0p35 l=161.5
XMwindow_sink window_sink ptat_n vss vss sky130_fd_pr__nfet_01v8 w=8 l=12 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascoded as the PTAT's diode side; 8% more than I/10 without it
XMwindow_sink_cascode window_on cascode_n window_sink vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference lines
Xbuffer_ref vref_level vref ptat_p vdd vss reference_buffer tail=20
Xbuffer_on window_on von ptat_p vdd vss reference_buffer tail=20
Xbuffer_off window_off voff ptat_p vdd vss reference_buffer tail=20

.ends biasgen
