output bench waveforms written for outputmeas from stand-in levels and clocks
* out_p is high for 310, 300, 290 and 330 ps and low for 300, 400 and 410 ps between them, out_n
* is its complement, and the other vectors hold levels that tell them apart

Vout_p out_p 0 pwl(0 0 0.99n 0 1.01n {vdd} 1.3n {vdd} 1.32n 0 1.6n 0 1.62n {vdd} 1.9n {vdd} 1.92n 0
+ 2.3n 0 2.32n {vdd} 2.59n {vdd} 2.61n 0 3n 0 3.02n {vdd} 3.33n {vdd} 3.35n 0)
Eout_n out_n 0 vol='{vdd}-v(out_p)'
Vclk_free clk_free 0 0.11
Vref_free ref_free 0 0.12
Vclk4 clk4 0 0.13
Vref ref 0 0.14
Vsel_pll sel_pll 0 0.15
Vsel_ref sel_ref 0 0.16
Vref_loss ref_loss 0 0.17
Vpll_on pll_on 0 0.18
Vref_on ref_on 0 0.19

.control
tran 10p 4n
.include @measure@/output.ngspice
quit
.endc
.end
