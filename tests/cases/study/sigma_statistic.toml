# A sampled row whose statistic the study does not read
[[spec]]
name = "nm_h_sigma"
figure = "levels.nm_h"
max = 0.02
samples = 30
statistic = "sigma"
