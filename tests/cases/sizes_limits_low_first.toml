# two corners, the lower supply first, for sizes_reader.test

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 125

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
