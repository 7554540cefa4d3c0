# limits file with a corner lacking rsh_nwell

kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3, cpad = 10e-12}

[[spec]]
name = "hbm_decay"
figure = "hbm.decay_ns"
min = 130
max = 170
unit = "ns"
about = "HBM source into a short, peak to 36.8 % of peak"
