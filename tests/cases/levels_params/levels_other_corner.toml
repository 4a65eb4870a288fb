# A corner that the limits do not name

[[corner]]
name = "tt"
params = {csl_vol = 0.016, csl_voh = 0.582, csl_vil = 0.408, csl_vih = 0.517}

[[corner]]
name = "ss"
params = {csl_vol = 0.016, csl_voh = 0.593, csl_vil = 0.392, csl_vih = 0.513}

[[corner]]
name = "slow_hot"
params = {csl_vol = 0.016, csl_voh = 0.593, csl_vil = 0.392, csl_vih = 0.513}
