div4 edge search against a stand-in divider that divides from low to high GHz

.param low = 2.07
.param high = 8.23
.param start = 7.0
.param direction = 1
.param stride = 0.4
Vdummy a 0 1
Rdummy a 0 1k

.csparam low_edge = {low}
.csparam high_edge = {high}
.csparam start_ghz = {start}
.csparam sense = {direction}
.csparam first_stride = {stride}
.control
set num_threads=1
set numdgt=10
op
let heat = 27
let volts = 0.6
let centre = 6.24
let fine = 0.1
let stride = first_stride
let direction = sense
let trial = start_ghz
let divided = 0
let good = 0
let bad = 0
let searching = 1
let trials = 0
while searching
  let divided = (trial ge low_edge)*(trial le high_edge)
  let trials = trials + 1
  .include benches/measure/div4_search.ngspice
end
echo "edge = $&good"
echo "trials = $&trials"
.endc
.end
