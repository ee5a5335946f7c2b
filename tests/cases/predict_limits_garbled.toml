# the predict rows of gilbert_mult.limits.toml, cut inside a row

[[spec]]
name   = "predicted_gm_x"
figure = "predict.gm_x_error_pct"
max    = 15

[[spec]]
name   = "predicted_gm_y
