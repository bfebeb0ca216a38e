chain span on a stand-in table of mid-rail frequencies, with no other temperature to search
* values from the test: table (32 frequencies in Hz, separated by commas, 0 for a code that does not count)
.temp 27
Vdd vdd 0 1.2
R1 vdd 0 1k

.control
.include @measure@/chain_setup.ngspice
let extremes[0] = own_heat
let extremes[1] = own_heat
compose mid_hz values @table@
.include @measure@/chain_span.ngspice
quit
.endc
.end
