# case: the specification's corners and rows

[[corner]]
name = "tt"
process = "tt"
vdd = 0.30
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 0.30
temp = 0

[[corner]]
name = "ff"
process = "ff"
vdd = 0.40
temp = 70

[[spec]]
name = "trip"
figure = "detect_low.d1_trip_v"
min = 0.50
max = 0.85
unit = "V"
at = { temp = [0, 70] }
about = "D1 trip, low range"

[[spec]]
name = "rate"
figure = "startup.charge_v_per_ms"
min = 0.2
unit = "V/ms"
about = "Charge rate"

[[spec]]
name = "current"
figure = "startup.iin_avg_ua"
max = 5
unit = "uA"
about = "Input current"

[[spec]]
name = "sigma"
figure = "detect_high.d1_trip_v"
max = 0.025
unit = "V"
samples = 30
statistic = "sigma"
about = "D1 sigma, high range"

[[spec]]
name = "model_time"
figure = "model.t_pass_ms"
max = 2
unit = "ms"
about = "Time to pass-on (model)"

[[spec]]
name = "idle"
figure = "detect_low.i_below_na"
max = 5
unit = "nA"
corners = ["tt"]
stretch = true
about = "Detector current, stretch"
