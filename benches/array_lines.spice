* lines of the 128 x 128 array as lumped pi sections
* Per-pixel capacitance: .ac at 1 kHz into each line at the operating point, tt, 100 pA, masters out of the
* pixel, the larger of the switch open and closed (plain ngspice, schematic cells).
* Wire: 80 um pitch, one metal2 track through every tile, 0.04 fF/um to ground, 3.2 fF a pixel.
* Resistance: one row of 128 tiles at 0.14 um (9.14 kOhm) and a 2 um spine along the array's edge (0.64 kOhm).
* Every capacitor returns to the rail of its pixel devices' sources, so the model has no wire capacitance to vss on vb_pr.

.param array_pixels=16384
.param wire_per_pixel=3.2f
.param line_resistance=9.78k
* photoreceptor load, pfet w=2 l=8; 53.0 to 60.1 fF over the corners
.param pixel_vb_pr=55.6f
* follower sink, five nfet w=1 l=8; 139.3 to 146.1 fF
.param pixel_vb_sf=142.9f
* amplifier tail, ten nfet w=1 l=4; 135.1 to 142.9 fF
.param pixel_vb_amp=139.3f
* comparator tails, twenty nfet w=1 l=4; 270.2 to 286.0 fF
.param pixel_vb_cmp=278.7f
* ramp sink w=2 l=8 and release bias w=1 l=8, with the reset latched; 65.4 to 80.2 fF
.param pixel_vb_refr=78.6f
* amplifier input, nfet w=4 l=4, switch open; 23.3 to 24.8 fF
.param pixel_vref=24.8f
* ON comparator input, nfet w=4 l=4; 24.6 to 47.2 fF with the comparator's state
.param pixel_von=45.8f
* OFF comparator input, nfet w=4 l=4; 23.9 to 31.4 fF
.param pixel_voff=30.6f

.subckt array_lines vb_pr vb_sf vb_amp vb_cmp vb_refr vref von voff
+ vb_pr_far vb_sf_far vb_amp_far vb_cmp_far vb_refr_far vref_far von_far voff_far vdd vss

Cpr_near vb_pr vdd {array_pixels * (pixel_vb_pr + wire_per_pixel) / 2}
Rpr vb_pr vb_pr_far {line_resistance}
Cpr_far vb_pr_far vdd {array_pixels * (pixel_vb_pr + wire_per_pixel) / 2}

Csf_near vb_sf vss {array_pixels * (pixel_vb_sf + wire_per_pixel) / 2}
Rsf vb_sf vb_sf_far {line_resistance}
Csf_far vb_sf_far vss {array_pixels * (pixel_vb_sf + wire_per_pixel) / 2}

Camp_near vb_amp vss {array_pixels * (pixel_vb_amp + wire_per_pixel) / 2}
Ramp vb_amp vb_amp_far {line_resistance}
Camp_far vb_amp_far vss {array_pixels * (pixel_vb_amp + wire_per_pixel) / 2}

Ccmp_near vb_cmp vss {array_pixels * (pixel_vb_cmp + wire_per_pixel) / 2}
Rcmp vb_cmp vb_cmp_far {line_resistance}
Ccmp_far vb_cmp_far vss {array_pixels * (pixel_vb_cmp + wire_per_pixel) / 2}

Crefr_near vb_refr vss {array_pixels * (pixel_vb_refr + wire_per_pixel) / 2}
Rrefr vb_refr vb_refr_far {line_resistance}
Crefr_far vb_refr_far vss {array_pixels * (pixel_vb_refr + wire_per_pixel) / 2}

Cref_near vref vss {array_pixels * (pixel_vref + wire_per_pixel) / 2}
Rref vref vref_far {line_resistance}
Cref_far vref_far vss {array_pixels * (pixel_vref + wire_per_pixel) / 2}

Con_near von vss {array_pixels * (pixel_von + wire_per_pixel) / 2}
Ron von von_far {line_resistance}
Con_far von_far vss {array_pixels * (pixel_von + wire_per_pixel) / 2}

Coff_near voff vss {array_pixels * (pixel_voff + wire_per_pixel) / 2}
Roff voff voff_far {line_resistance}
Coff_far voff_far vss {array_pixels * (pixel_voff + wire_per_pixel) / 2}

.ends array_lines
