# the predict rows of gilbert_mult.limits.toml without predicted_current

[[spec]]
name   = "predicted_gm_x"
figure = "predict.gm_x_error_pct"
max    = 15

[[spec]]
name   = "predicted_gm_y"
figure = "predict.gm_y_error_pct"
max    = 15

[[spec]]
name   = "predicted_bandwidth_x"
figure = "predict.bw_x_error_pct"
max    = 15

[[spec]]
name   = "predicted_bandwidth_y"
figure = "predict.bw_y_error_pct"
max    = 15
