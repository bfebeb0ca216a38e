// Trock model top: the control logic from rtl/ inside the real-number blocks, with the IP's ports
`timescale 1ps/1fs

module trock (
  input  logic       ref_in,
  input  logic       rst_n,
  input  logic [1:0] mode,
  input  logic       reg_clk,
  input  logic       reg_we,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       out_p,
  output logic       out_n,
  output logic       lock,
  output logic       ref_loss,
  output logic       cal_fail
);
  import trock_model::*;

  logic ref_buf, clk_half, fb, fb2, clk4, divided, quarter;
  logic up, dn, hi, lo, forcing, update, free_running;
  logic pll_on, ref_on, vco_on, div_on;
  wire vco_en, div_en, pump_en, guard, force_mid, sel_pll, sel_ref;
  wire [BAND_BITS-1:0] band;
  wire [4:0] ibias;
  real vctrl, node1, amps, vco_hz;
  int violations;

  initial load_parameters();

  // In Verilator every variable starts at 0, so a reset held low from time 0 reaches the logic's flops
  // only at their first clock edge and ibias reads 0 until then. The divider takes the reset code in
  // place of that 0 until clk_half has run one cycle, as Icarus and the silicon give it at once.
  localparam logic [4:0] IBIAS_RESET_CODE = 5'd16;
  logic clk_half_started = 1'b0;
  wire [4:0] div4_ibias;

  initial begin
    wait (clk_half === 1'b1);
    wait (clk_half === 1'b0);
    clk_half_started = 1'b1;
  end

  assign div4_ibias = !clk_half_started && ibias === 5'd0 ? IBIAS_RESET_CODE : ibias;

  // The gate's returned select holds the oscillator and divider on until the pll branch has closed.
  assign vco_on = vco_en === 1'b1 || pll_on === 1'b1;
  assign div_on = div_en === 1'b1 || pll_on === 1'b1;

  trock_ctrl control (
    .clk_half(clk_half), .fb(fb), .fb2(fb2), .rst_n(rst_n), .mode(mode),
    .reg_clk(reg_clk), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .hi(hi), .lo(lo), .pll_on(pll_on), .ref_on(ref_on),
    .vco_en(vco_en), .div_en(div_en), .pump_en(pump_en), .guard(guard), .\force (force_mid),
    .band(band), .ibias(ibias), .sel_pll(sel_pll), .sel_ref(sel_ref),
    .lock(lock), .ref_loss(ref_loss), .cal_fail(cal_fail)
  );

  refdiv2_model refdiv2 (.ref_in(ref_in), .ref_buf(ref_buf), .clk_half(clk_half));

  pfd_model pfd (.reference(ref_buf), .fb(fb), .en(pump_en), .guard(guard), .up(up), .dn(dn));

  pump_filter_model loop_filter (
    .up(up), .dn(dn), .en(pump_en), .force_mid(force_mid),
    .vctrl(vctrl), .node1(node1), .amps(amps), .forcing(forcing), .update(update)
  );

  vwin_model vwin (.en(vco_en), .vctrl(vctrl), .update(update), .hi(hi), .lo(lo));

  vco_model vco (
    .en(vco_on), .band(band), .vctrl(vctrl), .node1(node1), .amps(amps), .forcing(forcing), .update(update),
    .quarter(quarter), .frequency_hz(vco_hz)
  );

  div4_model div4 (
    .en(div_on), .quarter(quarter), .vco_hz(vco_hz), .ibias(div4_ibias),
    .vctrl(vctrl), .node1(node1), .amps(amps), .forcing(forcing), .update(update),
    .out(divided), .free_running(free_running)
  );

  c2c_model c2c (.in(divided), .clk4(clk4));

  div8_model div8 (.clk4(clk4), .en(div_en), .fb(fb), .fb2(fb2));

  outgate_model outgate (
    .clk4(clk4), .reference(ref_buf), .sel_pll(sel_pll), .sel_ref(sel_ref), .ref_loss(ref_loss),
    .out_p(out_p), .out_n(out_n), .pll_on(pll_on), .ref_on(ref_on)
  );

  trock_checks checks (
    .ref_in(ref_in), .rst_n(rst_n), .clk4(clk4), .out_p(out_p), .vco_on(vco_on),
    .free_running(free_running), .pump_en(pump_en), .band(band), .ref_loss(ref_loss), .lock(lock),
    .vctrl(node1), .update(update)
  );

  always @(checks.violations)
    violations = checks.violations;
endmodule
