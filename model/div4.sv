// Divide-by-4: follows the oscillator while its frequency lies in the driven range, otherwise the ring
// free-runs at its Ibias code's frequency at vctrl (silent where the table holds 0)
`timescale 1ps/1fs

module div4_model (
  input  logic       en,
  input  logic       quarter,
  input  real        vco_hz,
  input  logic [4:0] ibias,
  input  real        vctrl,
  input  real        node1,
  input  real        amps,
  input  logic       forcing,
  input  logic       update,
  output logic       out,
  output logic       free_running
);
  import trock_model::*;

  logic driven;
  logic ring_tick;
  real ring_hz;

  initial out = 0;

  always @* begin
    driven = en === 1'b1 && vco_hz >= div4_driven_min_hz && vco_hz <= div4_driven_max_hz;
    free_running = en === 1'b1 && !driven;
  end

  phase_accumulator ring (
    .run(free_running), .ring(1'b1), .code(ibias),
    .vctrl(vctrl), .node1(node1), .amps(amps), .forcing(forcing), .update(update),
    .tick(ring_tick), .frequency_hz(ring_hz)
  );

  // A toggle counts only when the tick has really moved, since Verilator runs a block with a plain
  // event list once at time 0 without any event.
  logic quarter_seen = 1'b0;
  logic ring_seen = 1'b0;

  always @(quarter) begin
    if (driven && quarter !== quarter_seen)
      out = ~out;
    quarter_seen = quarter;
  end

  always @(ring_tick) begin
    if (free_running && ring_tick !== ring_seen)
      out = ~out;
    ring_seen = ring_tick;
  end
endmodule
