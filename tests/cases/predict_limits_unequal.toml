# the predict rows with a limit of its own for each quantity

[[spec]]
name   = "predicted_gm_x"
figure = "predict.gm_x_error_pct"
max    = 10

[[spec]]
name   = "predicted_gm_y"
figure = "predict.gm_y_error_pct"
max    = 12

[[spec]]
name   = "predicted_current"
figure = "predict.idd_error_pct"
max    = 5

[[spec]]
name   = "predicted_bandwidth_x"
figure = "predict.bw_x_error_pct"
max    = 20

[[spec]]
name   = "predicted_bandwidth_y"
figure = "predict.bw_y_error_pct"
max    = 25
