kind = "models"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "ladder_resistance"
figure = "ladder.r_err_pct"
max = 5
unit = "%"

[[spec]]
name = "peer_resistance"
figure = "ladder.exp_r_err_pct"
max = 5
unit = "%"
stretch = true
