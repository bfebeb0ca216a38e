kind = "models"

[[spec]]
name = "vco_fmin"
figure = "vco.fmin_ghz"
max = 6.112
unit = "GHz"

[[spec]]
name = "vco_swing"
figure = "vco.swing_min_v"
min = 0.25
unit = "V"

[[spec]]
name = "jitter_stretch"
figure = "vco.jitter_ps"
max = 1.2
unit = "ps"
stretch = true

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 10
unit = "us"
