.subckt pixel pd on off vref von voff vb_pr vb_sf vb_amp vb_cmp vb_refr vdd vss
xphotoreceptor pd vpr vb_pr vdd vss photoreceptor
xfollower vpr vsf vb_sf vdd vss follower
xcore vsf vref von voff rst rst_b vdiff on_raw off_raw vb_amp vb_cmp vdd vss core
xreset on_raw off_raw rst rst_b on off vb_refr vdd vss reset

* wire estimates between blocks
Cwire_vpr vpr vss 1f
Cwire_vsf vsf vss 1f
Cwire_vdiff vdiff vss 1f
Cwire_on_raw on_raw vss 2f
Cwire_off_raw off_raw vss 2f
Cwire_rst rst vss 2f
Cwire_rst_b rst_b vss 2f
.ends pixel
