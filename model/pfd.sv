// Tri-state detector: a reference edge sets up, an fb edge sets dn, and both clear pfd_reset_s after the
// second is set. With guard high, an fb edge that finds dn still set holds both off until the next reference edge.
`timescale 1ps/1fs

module pfd_model (
  input  logic reference,
  input  logic fb,
  input  logic en,
  input  logic guard,
  output logic up,
  output logic dn
);
  import trock_model::*;

  logic held;

  initial begin
    up = 0;
    dn = 0;
    held = 0;
  end

  // The reference edge that releases the guard sets nothing, as in the transistor detector, where the
  // release flop and the up flop see the same edge while the reset is still applied.
  always @(posedge reference)
    if (en === 1'b1) begin
      if (held)
        held = 0;
      else
        up = 1;
    end

  always @(posedge fb)
    if (en === 1'b1 && !held) begin
      if (guard === 1'b1 && dn) begin
        held = 1;
        up = 0;
        dn = 0;
      end else
        dn = 1;
    end

  always @(en or guard)
    if (en !== 1'b1) begin
      up = 0;
      dn = 0;
      held = 0;
    end else if (guard !== 1'b1)
      held = 0;

  always @(posedge (up && dn)) begin
    #(pfd_reset_s * 1e12);
    up = 0;
    dn = 0;
  end
endmodule
