// Reference buffer and divide-by-2: ref_buf follows ref_in refdiv2_delay_s later, clk_half toggles on its rising edges
`timescale 1ps/1fs

module refdiv2_model (
  input  logic ref_in,
  output logic ref_buf,
  output logic clk_half
);
  import trock_model::*;

  initial begin
    ref_buf = 0;
    clk_half = 0;
  end

  // The level is taken once before the first wait, because a bench that raises ref_in at time 0 may do
  // so before this process has started, and Verilator then never wakes it for that edge.
  always begin
    ref_buf <= #(refdiv2_delay_s * 1e12) ref_in === 1'b1;
    @(ref_in);
  end

  always @(posedge ref_buf)
    clk_half <= ~clk_half;
endmodule
