# VOH of tt written 5.55 mV over the good log

[[corner]]
name = "tt"
params = {csl_vol = 0.016, csl_voh = 0.588, csl_vil = 0.408, csl_vih = 0.517}

[[corner]]
name = "ss"
params = {csl_vol = 0.016, csl_voh = 0.593, csl_vil = 0.392, csl_vih = 0.513}
