// Window comparators: hi while vctrl is above vwin_hi_v, lo while it is below vwin_lo_v, both low while disabled
`timescale 1ps/1fs

module vwin_model (
  input  logic en,
  input  real  vctrl,
  input  logic update,
  output logic hi,
  output logic lo
);
  import trock_model::*;

  initial begin
    hi = 0;
    lo = 0;
  end

  always @(update or en) begin
    hi = en === 1'b1 && vctrl > vwin_hi_v;
    lo = en === 1'b1 && vctrl < vwin_lo_v;
  end
endmodule
