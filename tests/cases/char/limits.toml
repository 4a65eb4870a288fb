# Two corners with the unit current
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {iunit = 8e-06}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {iunit = 8e-06}
