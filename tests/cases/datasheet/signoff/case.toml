include = "signoff/case.limits.toml"

[[spec]]
name = "lag"
figure = "passon_high.d2_lag_v"
max = 0.03
unit = "V"
about = "D2 lag"

[[spec]]
name = "kick"
figure = "passon_high.vout_kick_v"
max = 0.1
unit = "V"
about = "Kick | at the fall"

[[spec]]
name = "held"
figure = "handover.pass_held"
min = 1
unit = ""
about = "PASS held"
