# Control logic (not built yet)

The SystemVerilog logic that sequences start-up, calibrates the divider and the band, and watches lock
and the reference is not written yet. The analog blocks and the loop bench already assume its outputs
(vco_en, div_en, pump_en, guard, force, band, ibias, sel_pll, sel_ref) and its inputs (fb, fb2,
clk_half, hi, lo, pll_on, ref_on). Two rules found since the plan was written must be part of it.

The Ibias calibration must finish even when the divider does not oscillate. fb then never clocks the
counter, so no result comes back through the request and acknowledge handshake. We time out on clk_half
16 cycles after the count window closes, take the count as zero and go on to CAL_FAIL. The logic bench
needs a case with fb stopped.

Codes calibrated at one temperature must hold at the other. A part calibrated and locked at -40 C and
warmed to 125 C keeps its Ibias and band codes. The div4 bench and the model's locked loop must run at
each temperature extreme with the codes calibrated at the other, in the same process corner, and the
worst of the two must meet the rows. The window thresholds of vwin and the divider's range are sized
against that case once it runs.
