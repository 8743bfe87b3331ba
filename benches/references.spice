* reference and comparator windows, the same for ON and OFF
.param vref=0.9 window_on=0.053 window_off=0.053

* comparator thresholds through 100 kOhm
Vvon von_source 0 {vref - window_on}
Rvon von_source von 100k
Vvoff voff_source 0 {vref + window_off}
Rvoff voff_source voff 100k
