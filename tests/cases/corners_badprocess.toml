# written for corners.test: a corner whose process section is not a kit corner
[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "slow_mm"
process = "ss_mm"
vdd     = 1.62
temp    = 125
