# solver_config.toml    configuration of the solver comparison tests

include = "tests/cases/solver_limits.toml"

[spice]
options = "reltol=1e-5 abstol=1e-10 klu"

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
