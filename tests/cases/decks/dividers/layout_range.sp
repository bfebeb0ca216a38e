div4 drawn: figures from stand-in edges and codes, the corner's run first

.param runs = 3
.param high0 = 7.9
.param high1 = 7.1
.param high2 = 6.9
.param low0 = 1.8
.param low1 = 2.3
.param low2 = 2.0
.param code0 = 12
.param code1 = 9
.param code2 = 15
Vdummy a 0 1
Rdummy a 0 1k

.csparam run_count = {runs}
.csparam h0 = {high0}
.csparam h1 = {high1}
.csparam h2 = {high2}
.csparam l0 = {low0}
.csparam l1 = {low1}
.csparam l2 = {low2}
.csparam c0 = {code0}
.csparam c1 = {code1}
.csparam c2 = {code2}
.control
set num_threads=1
set numdgt=10
op
let runs = run_count
let own_free = 1.52
let run_high = vector(3)
let run_low = vector(3)
let run_code = vector(3)
let run_high[0] = h0
let run_high[1] = h1
let run_high[2] = h2
let run_low[0] = l0
let run_low[1] = l1
let run_low[2] = l2
let run_code[0] = c0
let run_code[1] = c1
let run_code[2] = c2
.include benches/measure/div4_layout_range.ngspice
.endc
.end
