* one pixel unit on each line with its drain at half the supply, so that the line's current
* as a pixel's device takes it can be printed: i(vsense_pr) and so on, in A
Esense_drain sense_drain 0 vdd 0 0.5
XMsense_pr sense_pr vb_pr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_pr sense_pr sense_drain 0
XMsense_sf sense_sf vb_sf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense_sf sense_drain sense_sf 0
* two units, as the amplifier's master
XMsense_amp sense_amp vb_amp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
Vsense_amp sense_drain sense_amp 0
XMsense_cmp sense_cmp vb_cmp 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Vsense_cmp sense_drain sense_cmp 0
XMsense_refr sense_refr vb_refr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vsense_refr sense_drain sense_refr 0
