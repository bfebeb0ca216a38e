// Rule checks of the model, each breach printed with its time and counted in violations
`timescale 1ps/1fs

module trock_checks (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic       clk4,
  input  logic       out_p,
  input  logic       vco_on,
  input  logic       free_running,
  input  logic       pump_en,
  input  logic [trock_model::BAND_BITS-1:0] band,
  input  logic       ref_loss,
  input  logic       lock,
  input  real        vctrl,
  input  logic       update
);
  import trock_model::*;

  localparam int LOSS_PERIODS = 8;

  int violations;
  real shortest_share;
  real reference_period_s, last_reference_s;
  real clk4_period_s, last_clk4_s;
  real last_output_s;
  bit reset_since_edge, reference_lost, outside_window;
  logic [BAND_BITS-1:0] frozen_band;
  // reference edges so far: the loss deadline is set again from each, so its wait ends on the next
  // edge or at the deadline, whichever comes first
  int unsigned edges = 0;

  initial begin
    violations = 0;
    shortest_share = -1;
    reference_period_s = 0;
    last_reference_s = -1;
    clk4_period_s = 0;
    last_clk4_s = -1;
    last_output_s = -1;
    reset_since_edge = 1;
    reference_lost = 0;
    outside_window = 0;
  end

  // $realtime is taken into a variable first: Verilator 5.046 truncates $realtime to whole time units
  // when it is multiplied
  function automatic real now_s();
    realtime now;
    now = $realtime;
    return now * 1e-12;
  endfunction

  task automatic breach(input string rule);
    violations++;
    $display("model rule breach at %0.3f ns: %s", $realtime / 1000, rule);
  endtask

  // output pulses
  always @(posedge clk4) begin
    if (last_clk4_s >= 0)
      clk4_period_s = now_s() - last_clk4_s;
    last_clk4_s = now_s();
  end

  always @(out_p) begin
    real shortest;
    string level;
    shortest = reference_period_s;
    if (clk4_period_s > 0 && (shortest == 0 || clk4_period_s < shortest))
      shortest = clk4_period_s;
    level = out_p ? "low" : "high";
    if (last_output_s >= 0 && shortest > 0
        && (shortest_share < 0 || (now_s() - last_output_s) / shortest < shortest_share))
      shortest_share = (now_s() - last_output_s) / shortest;
    if (last_output_s >= 0 && shortest > 0 && now_s() - last_output_s < 0.4 * shortest)
      breach($sformatf("output %s time %0.1f ps under 40 %% of %0.1f ps",
                       level, (now_s() - last_output_s) * 1e12, shortest * 1e12));
    last_output_s = now_s();
  end

  // prescaler free-running with the oscillator on
  // Sampled 1 ps after a change, since the divider leaves its ring within the same time step.
  always @(posedge vco_on or posedge free_running) begin
    #1;
    if (vco_on === 1'b1 && free_running === 1'b1)
      breach("prescaler free-running while the oscillator is enabled");
  end

  // reference loss
  always @(posedge ref_in) begin
    if (last_reference_s >= 0)
      reference_period_s = now_s() - last_reference_s;
    last_reference_s = now_s();
    reset_since_edge = rst_n !== 1'b1;
    reference_lost = 0;
    edges++;
  end

  always @(negedge rst_n)
    reset_since_edge = 1;

  always begin : loss_deadline
    int unsigned seen;
    seen = edges;
    if (reference_period_s > 0 && !reference_lost) begin
      fork
        #((last_reference_s + LOSS_PERIODS * reference_period_s - now_s()) * 1e12);
        wait (edges != seen);
      join_any
      disable fork;
      // no edge came, so the deadline passed
      if (edges == seen && !reset_since_edge && rst_n === 1'b1) begin
        reference_lost = 1;
        frozen_band = band;
        if (ref_loss !== 1'b1)
          breach($sformatf("ref_loss not up %0d reference periods after the last edge", LOSS_PERIODS));
        if (pump_en !== 1'b0)
          breach($sformatf("pump still enabled %0d reference periods after the last edge", LOSS_PERIODS));
      end
    end
    // until the next reference edge
    wait (edges != seen);
  end

  // A running reference has its last edge under one period back, so a flag raised within 1.5 periods
  // of an edge is false.
  always @(posedge ref_loss)
    if (rst_n === 1'b1 && reference_period_s > 0 && now_s() - last_reference_s < 1.5 * reference_period_s)
      breach("ref_loss raised while the reference runs");

  always @(band)
    if (reference_lost && rst_n === 1'b1)
      breach("band code changed while the reference is lost");

  always @(posedge pump_en)
    if (reference_lost && rst_n === 1'b1)
      breach("pump enabled while the reference is lost");

  // locked vctrl inside the window
  // Fed from the C1 node: every pump pulse rides on C2 for a few ns, and the last dn pulse
  // before ref_loss moves C2 by several hundred mV without moving the loop's control voltage.
  always @(update or lock) begin
    if (lock === 1'b1 && (vctrl < vwin_lo_v || vctrl > vwin_hi_v)) begin
      if (!outside_window)
        breach($sformatf("vctrl %0.3f V outside the window while locked", vctrl));
      outside_window = 1;
    end else
      outside_window = 0;
  end
endmodule
