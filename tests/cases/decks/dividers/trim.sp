div4 trim search over a stand-in table of free-running frequency by code

* The table rises by step from first at code 0, and codes below dead do not run.
.param first = 1.0g
.param step = 30meg
.param dead = 0
.param run = 0
Vdummy a 0 1
Rdummy a 0 1k

.csparam first_hz = {first}
.csparam step_hz = {step}
.csparam dead_code = {dead}
.csparam run_index = {run}
.control
set num_threads=1
set numdgt=10
op
let target = 6.24e9/4
let table = (first_hz + step_hz*vector(32))*(vector(32) ge dead_code)
let trim_temp = vector(3)
let divide_temp = vector(3)
let trim_temp[1] = -40
let divide_temp[1] = 125
let run = run_index
let freerun = vector(32)
let index = 0
while index lt 32
  let freerun[index] = -1
  let index = index + 1
end
let code = 0
let trial = 0
let measure = 0
let frequency = 0
let low = 0
let high = 31
let best = 0
let best_error = 1e12
let transients = 0
let last_heat = 0
let pass = 0
while pass lt 9
  .include benches/measure/div4_trim_code.ngspice
  if measure
    let frequency = table[code]
    let transients = transients + 1
    let last_heat = heat
  end
  .include benches/measure/div4_trim_step.ngspice
  let pass = pass + 1
end
let chosen_hz = freerun[best]
echo "best = $&best"
echo "chosen_hz = $&chosen_hz"
echo "transients = $&transients"
echo "last_heat = $&last_heat"
.endc
.end
