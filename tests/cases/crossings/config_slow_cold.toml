include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.14
temp = -40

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
