div4 edges recorded from searches at each end of the window, and the worst over it

.param good_high = 7.9
.param good_low = 2.1
.param calibrated = 1
Vdummy a 0 1
Rdummy a 0 1k

.csparam found_high = {good_high}
.csparam found_low = {good_low}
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
let run_low = vector(3)
let edge_high = vector(3)
let edge_low = vector(3)
let edge_high[0] = 8.6
let edge_low[0] = 1.9
let edge_high[2] = 8.4
let edge_low[2] = 2.0
let position = 1
let direction = 1
let good = found_high
.include benches/measure/div4_edge.ngspice
let direction = -1
let good = found_low
.include benches/measure/div4_edge.ngspice
.include benches/measure/div4_window.ngspice
let high = edge_high[1]
let low = edge_low[1]
let worst_high = run_high[1]
let worst_low = run_low[1]
echo "edge_high = $&high"
echo "edge_low = $&low"
echo "run_high = $&worst_high"
echo "run_low = $&worst_low"
.endc
.end
