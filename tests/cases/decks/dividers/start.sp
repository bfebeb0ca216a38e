div4 start check on a stand-in ring that starts when its start's delay has passed

* q_p and q_n swing amp a side at hz from the start's delay, plus a burst of burst_cycles cycles from burst_at.
* The start from the latched state waits latched_at and the start from 0 V rest_at.
.param latched = 0
.param release = 1
.param rest = 1
.param rise = 1
.param hz = 1.5g
.param amp = 0.15
.param latched_at = 5n
.param rest_at = 30n
.param burst_at = 1n
.param burst_cycles = 0
.param calibrated_hz = 1.5g
.param b4 = 1
.param b3 = 0
.param b2 = 0
.param b1 = 0
.param b0 = 0

Vmid mid 0 0.6
Vring ring mid sin(0 {amp} {hz} {latched*latched_at + (1 - rest)*rest_at})
Vburst burst ring sin(0 {amp} {hz} {burst_at})
Vend q_p burst sin(0 {-amp} {hz} {burst_at + burst_cycles/hz})
Vrail rail 0 1.2
Eqn q_n 0 rail q_p 1

.csparam ring_hz = {calibrated_hz}
.control
set num_threads=1
set numdgt=10
.include benches/measure/div4_start_setup.ngspice
let heat = 27
let start_hz = ring_hz
.include benches/measure/div4_starts.ngspice
let shown = 1e9*ran
echo "last_run_ns = $&shown"
.endc
.end
