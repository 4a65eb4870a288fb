# VOH of tt 4.55 mV over and VIL 4.54 mV under the good log

[[corner]]
name = "tt"
params = {csl_vol = 0.016, csl_voh = 0.587, csl_vil = 0.4036, csl_vih = 0.517}

[[corner]]
name = "ss"
params = {csl_vol = 0.016, csl_voh = 0.593, csl_vil = 0.392, csl_vih = 0.513}
