kind = "models"

[[spec]]
figure = "ladder.r_err_pct"
max = 5
unit = "%"
