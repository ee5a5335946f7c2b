# two corners, the lower supply last, for sizes_reader.test

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125
