# solver_limits.toml    rows of the solver comparison tests

[[spec]]
name   = "current"
figure = "dc.idd"
max    = 120

[[spec]]
name   = "window"
figure = "dc.off"
min    = -1
max    = 1

[[spec]]
name      = "spread"
figure    = "offset.off"
max       = 5
samples   = 40
statistic = "3sigma"
