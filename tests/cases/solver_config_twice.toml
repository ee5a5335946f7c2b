# solver_config_twice.toml    a configuration with two options lines

include = "tests/cases/solver_limits.toml"

[spice]
options = "reltol=1e-5"
options = "klu"

[[bench]]
name = "dc"
deck = "tests/cases/solver_dc.sp"

[[bench]]
name = "offset"
deck = "tests/cases/solver_dc.sp"

[[bench]]
name = "tran"
deck = "tests/cases/solver_tran.sp"

[[spec]]
name   = "settling"
figure = "tran.settle_ns"
max    = 10
