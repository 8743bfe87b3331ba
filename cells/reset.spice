.subckt reset on_raw off_raw rst rst_b on off vb_refr vdd vss
* Logic lengths are 0.25 um or more: a 0.15 um pfet leaks about 30 nA/um at ff_1v98_70c.
* Each polarity has its own set-reset latch, so that no latch node moves while the other polarity sets.

* ON latch: on_latch_b = NOR(on_latch, on_raw), on_latch = NOR(on_latch_b, done)
* long set devices limit shoot-through while on_raw rises slowly
XMon_set on_latch_b on_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_set_keep on_latch_b on_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_set_pu on_set_stack on_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_set_pu_keep on_latch_b on_latch on_set_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_clear on_latch done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_clear_keep on_latch on_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_clear_pu on_clear_stack done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_clear_pu_keep on_latch on_latch_b on_clear_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OFF latch, as the ON latch
XMoff_set off_latch_b off_raw vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_set_keep off_latch_b off_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_set_pu off_set_stack off_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_set_pu_keep off_latch_b off_latch off_set_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_clear off_latch done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_clear_keep off_latch off_latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_clear_pu off_clear_stack done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_clear_pu_keep off_latch off_latch_b off_clear_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* idle = NOR(on_latch, off_latch), active its inverse
XMidle_on idle on_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMidle_off idle off_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMidle_pu_on idle_stack on_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMidle_pu_off idle off_latch idle_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMactive_n active idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMactive_p active idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reset drive, fast closing edge
XMrst_b_on rst_b on_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst_b_off rst_b off_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst_p rst idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The release runs at about 100 us/V on 0.1 nA each way at the default ib_refr,
* so that the amplifier takes back the switch's charge while it still conducts.
* Its step stays flat up to about 5 us/V, which the top of the refractory table (4 nA) reaches.
* Each starver sits on the rail side, so that no precharged node steps rst or rst_b.
XMrst_n rst idle rst_starve vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrst_starve rst_starve release_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrst_b_pu rst_b active rst_b_starve vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The injection is flattest over the corners at 0.64 um. At 0.84 um rst_b rose more slowly.
XMrst_b_starve rst_b_starve release_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=2 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* release bias, half of ib_refr in each branch, so that the hold takes most of a short refractory period
XMrelease_source release_p vb_refr vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrelease_p release_p release_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrelease_mirror release_n release_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrelease_n release_n release_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* hold delay
* ramp sink, 1:1 with its master, weak inversion at 0.2 nA, 16 um2 for matching
XMsink sink vb_refr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 45 fF from vdd to the detector's trip at 0.2 nA is 210 to 285 us over the corners
* bottom plate on vdd so that the ramp follows the supply at power-up
XCramp vdd ramp sky130_fd_pr__cap_mim_m3_1 w=4.6 l=4.6
XMdischarge ramp active sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* restore through about 0.3 uA, so done falls some 100 ns after the latches have cleared
XMrestore ramp active restore_limit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMrestore_limit restore_limit vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* detector, three inverters, the first long
* The slow ramp costs only a short shoot-through.
XMdetect_n detect ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdetect_p detect ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdone_b_n done_b detect vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdone_b_p done_b detect vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMdone_n done done_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMdone_p done done_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* event drivers, 10 fF load
XMon_buffer_n on_buffer on_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMon_buffer_p on_buffer on_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_n on on_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMon_p on on_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMoff_buffer_n off_buffer off_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMoff_buffer_p off_buffer off_latch vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_n off off_buffer vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMoff_p off off_buffer vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire estimates
Cwire_on_latch on_latch vss 1f
Cwire_off_latch off_latch vss 1f
Cwire_ramp ramp vss 1f
.ends reset
