.include ptat.spice
.include line_buffer.spice
.include reference_buffer.spice

.subckt biasgen vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff refr_long vdd vss params: ib_refr=0.2n ib_amp=2n

Xptat master_pr master_sf master_amp master_cmp master_refr ptat_p ptat_n refr_long vdd vss ptat
+ ib_refr={ib_refr} ib_amp={ib_amp}

* gate lines; tails of 0.15 uA per nF of the array's line (benches/array_lines.spice)
Xbuffer_pr master_pr vb_pr ptat_n vdd vss line_buffer_p tail=20
Xbuffer_sf master_sf vb_sf ptat_p vdd vss line_buffer_n tail=40
Xbuffer_amp master_amp vb_amp ptat_p vdd vss line_buffer_n tail=40
Xbuffer_cmp master_cmp vb_cmp ptat_p vdd vss line_buffer_n tail=70
Xbuffer_refr master_refr vb_refr ptat_p vdd vss line_buffer_n tail=20

* vref: a diode near its zero-temperature point plus a PTAT drop, both on vss
* 100 nA from the PTAT pfet unit, cascoded against the supply
XMref_source ref_cascode ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* low threshold, so that both devices stay saturated at 1.62 V
XMref_cascode vref_level cascode_bias ref_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.93 MOhm, about 193 mV at 27 C
XRref1 vref_level ref_r1 vss sky130_fd_pr__res_high_po w=0.35 l=480
XRref2 ref_r1 ref_r2 vss sky130_fd_pr__res_high_po w=0.35 l=480
XRref3 ref_r2 ref_r3 vss sky130_fd_pr__res_high_po w=0.35 l=480
XRref4 ref_r3 ref_diode vss sky130_fd_pr__res_high_po w=0.35 l=480
* narrow long nfet, about 0.71 V and flat within 5 mV over 0 to 70 C at 100 nA
XMref_diode ref_diode ref_diode vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* cascode bias, a weak pfet diode about 1 V below vdd
XMcascode_diode cascode_bias cascode_bias vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=20 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMcascode_sink cascode_bias ptat_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* windows: one PTAT unit (Iw, I/10) through Rw (9.85 R) above and below vref
* The same current passes both resistors, so the string adds no current to vref_level.
XMwindow_source window_cascode ptat_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode, since a change of this current alone moves vref_level
XMwindow_cascode window_off cascode_bias window_cascode vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRoff0 window_off off1 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff1 off1 off2 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff2 off2 off3 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff3 off3 off4 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff4 off4 off5 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff5 off5 off6 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff6 off6 off7 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff7 off7 off8 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff8 off8 off9 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRoff9 off9 vref_level vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon0 vref_level on1 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon1 on1 on2 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon2 on2 on3 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon3 on3 on4 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon4 on4 on5 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon5 on5 on6 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon6 on6 on7 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon7 on7 on8 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon8 on8 on9 vss sky130_fd_pr__res_high_po w=0.35 l=527
XRon9 on9 window_on vss sky130_fd_pr__res_high_po w=0.35 l=527
XMwindow_sink window_on ptat_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference lines
Xbuffer_ref vref_level vref ptat_p vdd vss reference_buffer tail=20
Xbuffer_on window_on von ptat_p vdd vss reference_buffer tail=20
Xbuffer_off window_off voff ptat_p vdd vss reference_buffer tail=20

.ends biasgen
