div4 drawn: upper edges recorded from searches over the window, and the worst over it

.param good_high = 7.9
.param calibrated = 1
Vdummy a 0 1
Rdummy a 0 1k

.csparam found_high = {good_high}
.csparam trimmed = {calibrated}
.control
set num_threads=1
set numdgt=10
op
let heat = 27
let volts = 0.6
let centre = 6.24
let run = 1
let calibrated = trimmed
let run_high = vector(3)
let edge_high = vector(3)
let edge_high[0] = 8.6
let edge_high[2] = 8.4
let position = 1
let good = found_high
.include benches/measure/div4_layout_edge.ngspice
.include benches/measure/div4_layout_window.ngspice
let high = edge_high[1]
let worst_high = run_high[1]
echo "edge_high = $&high"
echo "run_high = $&worst_high"
.endc
.end
