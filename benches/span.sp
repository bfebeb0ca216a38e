span: the Ibias DAC's span around the calibration's targets at the temperature extremes other than the corner's

.include "chain_circuit.spice"

.control
set num_threads=1

* Every vector the search keeps is made before the first simulation, so it lives in the constant plot.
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
.include measure/span_search.ngspice
.endc

.end
