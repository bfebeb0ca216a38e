chain: calibration count path from the free-running divide-by-4 to fb at every Ibias code, and the DAC's span at the corner's temperature

.include "chain_circuit.spice"

.control
set num_threads=1

* Every vector the loop keeps is made here, before the first simulation, so it lives in the constant
* plot. Crossings are found by vector arithmetic, since meas prints its results in the form of a figure.
let runs = 38
let run = 0
let code = 0
let fraction = 0.5
let bit4 = 0
let bit3 = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0
let guess = 0.75e9
let stop = 0
let last_start = 2e-9
let attempt = 0
let pending = 0
.include measure/chain_setup.ngspice

* the 32 codes at mid-rail, then codes 0, 16 and 31 at each end of the window
let run_code = vector(38)
let run_fraction = vector(38)*0 + 0.5
let run_code[32] = 0
let run_code[33] = 16
let run_code[34] = 31
let run_code[35] = 0
let run_code[36] = 16
let run_code[37] = 31
let run_fraction[32] = 0.25
let run_fraction[33] = 0.25
let run_fraction[34] = 0.25
let run_fraction[35] = 0.75
let run_fraction[36] = 0.75
let run_fraction[37] = 0.75

while run lt runs
  let code = run_code[run]
  let fraction = run_fraction[run]
  if run eq 32 or run eq 35
    let guess = 0.75e9
    let last_start = 2e-9
  end
.include measure/chain_run.ngspice

.include measure/chain_tally.ngspice
  let run = run + 1
end

.include measure/chain_span.ngspice
.include measure/chain_figures.ngspice
.endc

.end
