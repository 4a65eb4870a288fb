# The ss corner has no VOH

[[corner]]
name = "tt"
params = {csl_vol = 0.022, csl_voh = 0.568, csl_vil = 0.348, csl_vih = 0.467}

[[corner]]
name = "ss"
params = {csl_vol = 0.025, csl_vil = 0.327, csl_vih = 0.469}
