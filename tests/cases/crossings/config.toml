include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.14
temp = 125

[[bench]]
name = "vco"
deck = "benches/vco.sp"
post = "python3 benches/vco_tuning.py"

[[bench]]
name = "div4_ctrl"
deck = "benches/div4_ctrl.sp"

[[bench]]
name = "vwin"
command = "python3 vwin.py"
cell = ["vwin"]

[[spec]]
name = "div4_ctrl_tracking"
figure = "div4_ctrl.idc_error_pct"
max = 10
unit = "%"
