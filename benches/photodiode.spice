* bench photodiode: photocurrent, dark current doubling every 8 C, 40 fF
Bphoto pd 0 I = {iph} * exp(v(contrast)) + 1f * pow(2, (temper - 27) / 8)
Cphoto pd 0 40f
