// LC oscillator at the clk4 level: frequency from the band's tuning curve at vctrl, held off while en is low
`timescale 1ps/1fs

module vco_model (
  input  logic       en,
  input  logic [trock_model::BAND_BITS-1:0] band,
  input  real        vctrl,
  input  real        node1,
  input  real        amps,
  input  logic       forcing,
  input  logic       update,
  output logic       quarter,
  output real        frequency_hz
);
  real quarter_hz;

  phase_accumulator tank (
    .run(en), .ring(1'b0), .code(5'(band)),
    .vctrl(vctrl), .node1(node1), .amps(amps), .forcing(forcing), .update(update),
    .tick(quarter), .frequency_hz(quarter_hz)
  );

  always @(quarter_hz)
    frequency_hz = 4 * quarter_hz;
endmodule
