# VOH of tt written 5.55 mV over the good log
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iunit = 4e-06, csl_vol = 0.016, csl_voh = 0.588, csl_vil = 0.408, csl_vih = 0.517}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {csl_vol = 0.016, csl_voh = 0.593, csl_vil = 0.392, csl_vih = 0.513}
