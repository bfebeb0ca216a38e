// CML-to-CMOS converter: clk4 follows the divider's output crossing c2c_delay_s later
`timescale 1ps/1fs

module c2c_model (
  input  logic in,
  output logic clk4
);
  import trock_model::*;

  initial clk4 = 0;

  always @(in)
    clk4 <= #(c2c_delay_s * 1e12) in;
endmodule
