// Divide-by-8 of three divide-by-2 stages: fb2 is clk4/4, fb is clk4/8, both div8_delay_s after clk4
`timescale 1ps/1fs

module div8_model (
  input  logic clk4,
  input  logic en,
  output logic fb,
  output logic fb2
);
  import trock_model::*;

  logic [2:0] count;

  initial begin
    count = 0;
    fb = 0;
    fb2 = 0;
  end

  always @(posedge clk4 or negedge en)
    if (en !== 1'b1)
      count <= 0;
    else
      count <= count + 1;

  always @(count) begin
    fb2 <= #(div8_delay_s * 1e12) count[1];
    fb <= #(div8_delay_s * 1e12) count[2];
  end
endmodule
