// Glitch-free output gate: each select is retimed on the falling edge of its own clock and only while the
// other branch is off. ref_loss holds the reference branch at its level and clears it a delay later.
`timescale 1ps/1fs

module outgate_model (
  input  logic clk4,
  input  logic reference,
  input  logic sel_pll,
  input  logic sel_ref,
  input  logic ref_loss,
  output logic out_p,
  output logic out_n,
  output logic pll_on,
  output logic ref_on
);
  // The transistor gate's loss delay is 0.66 ns at ff and 1.3 ns at ss.
  localparam real LOSS_DELAY_PS = 1000;

  logic pll_flop, ref_flop, loss_delayed, ref_held;

  // the reset never reaches these flops
  initial begin
    pll_flop = 0;
    ref_flop = 0;
    loss_delayed = 0;
    ref_held = 0;
  end

  always @(ref_loss)
    loss_delayed <= #(LOSS_DELAY_PS) ref_loss === 1'b1;

  always @(negedge clk4)
    pll_flop <= sel_pll === 1'b1 && !ref_on;

  always @(negedge reference)
    ref_flop <= sel_ref === 1'b1 && !pll_flop && !loss_delayed;

  always @*
    if (ref_loss !== 1'b1)
      ref_held = reference === 1'b1 && ref_flop;

  always @* begin
    pll_on = pll_flop;
    ref_on = ref_flop && !loss_delayed;
    out_p = (clk4 === 1'b1 && pll_flop) || (ref_held && !loss_delayed);
    out_n = !out_p;
  end
endmodule
