* reference and comparator windows, the same for ON and OFF
.param vref=0.9 window_on=0.053 window_off=0.053
