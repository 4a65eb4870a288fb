# The ss corner is missing

[[corner]]
name = "tt"
params = {csl_vol = 0.016, csl_voh = 0.582, csl_vil = 0.408, csl_vih = 0.517}
