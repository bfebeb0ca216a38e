// Scenario bench for model/runner.py; the scenario and its settings come as plusargs
`timescale 1ps/1fs

module tb_trock;
  import trock_model::*;

  // register map of rtl/ctrl_regs.sv
  localparam int CTRL_IBIAS_OVERRIDE = 1;
  localparam int CTRL_BAND_OVERRIDE = 2;
  localparam int CTRL_LOCK_DETECT = 3;
  localparam logic [3:0] ADDRESS_CTRL = 4'h0;
  localparam logic [3:0] ADDRESS_IBIAS = 4'h1;
  localparam logic [3:0] ADDRESS_BAND = 4'h2;
  localparam real RESET_RELEASE_S = 200e-9;

  logic ref_in, rst_n, reg_clk, reg_we;
  logic [1:0] mode;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic out_p, out_n, lock, ref_loss, cal_fail;

  trock dut (
    .ref_in(ref_in), .rst_n(rst_n), .mode(mode), .reg_clk(reg_clk), .reg_we(reg_we),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .out_p(out_p), .out_n(out_n),
    .lock(lock), .ref_loss(ref_loss), .cal_fail(cal_fail)
  );

  string scenario;
  real reference_hz, period_s;

  initial begin
    ref_in = 0;
    rst_n = 0;
    reg_we = 0;
    mode = 2'b01;
    reg_addr = 0;
    reg_wdata = 0;
  end

  // 50 MHz bus clock
  initial reg_clk = 0;

  always #10000 reg_clk = !reg_clk;

  // $realtime is taken into a variable first: Verilator 5.046 truncates $realtime to whole time units
  // when it is multiplied
  function automatic real now_s();
    realtime now;
    now = $realtime;
    return now * 1e-12;
  endfunction

  task automatic wait_until(input real seconds);
    if (seconds > now_s())
      #((seconds - now_s()) * 1e12);
  endtask

  function automatic real real_plusarg(input string name);
    string text, format;
    format = {name, "=%s"};
    if (!$value$plusargs(format, text) || !is_number(text))
      $fatal(1, "plusarg +%s=NUMBER is missing or garbled", name);
    return text.atoreal();
  endfunction

  function automatic int int_plusarg(input string name);
    real value;
    value = real_plusarg(name);
    if (value != $rtoi(value))
      $fatal(1, "plusarg +%s must be a whole number", name);
    return $rtoi(value);
  endfunction

  // reference source
  // Rising edges fall at first_rise_s + k * period_s exactly, so no rounding accumulates. A stop
  // request ends the clock after the next rising edge that leaves clk_half at stop_phase, either
  // held high there or after its falling edge.
  real first_rise_s, last_rise_s;
  int rises;
  bit reference_on, stop_requested, stop_phase, stop_level;
  event reference_start;

  initial begin
    reference_on = 0;
    stop_requested = 0;
    rises = 0;
    last_rise_s = -1;
  end

  always begin : reference_source
    if (reference_on) begin
      wait_until(first_rise_s + rises * period_s);
      ref_in = 1;
      rises++;
      last_rise_s = now_s();
      if (stop_requested && dut.clk_half !== stop_phase && stop_level) begin
        reference_on = 0;
        @(reference_start);
      end
      wait_until(last_rise_s + period_s / 2);
      ref_in = 0;
      if (stop_requested && dut.clk_half === stop_phase && !stop_level) begin
        reference_on = 0;
        @(reference_start);
      end
    end else
      @(reference_start);
  end

  task automatic start_reference(input real first_s);
    first_rise_s = first_s;
    rises = 0;
    reference_on = 1;
    -> reference_start;
  endtask

  // register port, synchronous to reg_clk
  // The logic's reset synchroniser holds the registers for two reg_clk cycles after release, so writes
  // wait four.
  task automatic registers_ready();
    repeat (4) @(posedge reg_clk);
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(negedge reg_clk);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1;
    @(negedge reg_clk);
    reg_we = 0;
  endtask

  task automatic finish();
    $display("result violations %0d", dut.violations);
    if (dut.checks.shortest_share >= 0)
      $display("result min_pulse_pct %.3f", dut.checks.shortest_share * 100);
    else
      $display("result min_pulse_pct none");
    $display("result done 1");
    $finish;
  endtask

  // cold start
  // The lock time runs from reset release to the fb edge that ended the first period of the last
  // unbroken run of periods within 100 ppm of the reference, a run that lasts to the end.
  real release_s, last_fb_s, entered_s;
  bit measuring;

  initial begin
    measuring = 0;
    last_fb_s = -1;
    entered_s = -1;
  end

  // ACQUIRE forces vctrl to mid-rail again after each band step it takes
  int acquire_steps;

  initial acquire_steps = 0;

  always @(posedge dut.force_mid)
    if (measuring && dut.control.state_name() == "ACQUIRE")
      acquire_steps++;

  always @(posedge dut.fb)
    if (measuring) begin
      if (last_fb_s >= 0) begin
        if (magnitude(1 / ((now_s() - last_fb_s) * reference_hz) - 1) <= 100e-6) begin
          if (entered_s < 0)
            entered_s = now_s();
        end else
          entered_s = -1;
      end
      last_fb_s = now_s();
    end

  // A band or Ibias code of -1 leaves the calibration to the logic, and any other value is written to
  // its register with the override bit, as a part calibrated at another temperature would hold it.
  task automatic cold_start();
    real window_phase, run_s;
    int band_code, ibias_code;
    logic [7:0] control;
    window_phase = real_plusarg("window_phase");
    run_s = real_plusarg("run_s");
    band_code = int_plusarg("band");
    ibias_code = int_plusarg("ibias");
    if (band_code < -1 || band_code >= BANDS || ibias_code < -1 || ibias_code > 31)
      $fatal(1, "band is -1 or 0 to %0d, ibias -1 or 0 to 31", BANDS - 1);
    start_reference(window_phase * period_s);
    wait_until(RESET_RELEASE_S);
    rst_n = 1;
    release_s = now_s();
    measuring = 1;
    control = 1 << CTRL_LOCK_DETECT;
    if (band_code >= 0 || ibias_code >= 0)
      registers_ready();
    if (band_code >= 0) begin
      write_register(ADDRESS_BAND, band_code);
      control |= 1 << CTRL_BAND_OVERRIDE;
    end
    if (ibias_code >= 0) begin
      write_register(ADDRESS_IBIAS, ibias_code);
      control |= 1 << CTRL_IBIAS_OVERRIDE;
    end
    if (control != 1 << CTRL_LOCK_DETECT)
      write_register(ADDRESS_CTRL, control);
    wait_until(release_s + run_s);
    if (entered_s >= 0)
      $display("result lock_time_s %.9e", entered_s - release_s);
    else
      $display("result lock_time_s none");
    $display("result cal_fail %0d", cal_fail === 1'b1);
    $display("result locked %0d", lock === 1'b1);
    $display("result ibias %0d", dut.ibias);
    $display("result band %0d", dut.band);
    $display("result band_steps %0d", acquire_steps);
    $display("result vctrl_v %.6f", dut.vctrl);
    $display("result node1_v %.6f", dut.node1);
  endtask

  // reference loss
  task automatic loss();
    string state, mode_name;
    int ibias, polls;
    real settle_s, limit_s, flag_s;
    ibias = int_plusarg("ibias");
    settle_s = real_plusarg("settle_s");
    stop_phase = int_plusarg("clk_half_phase") != 0;
    stop_level = int_plusarg("stopped_level") != 0;
    if (!$value$plusargs("mode=%s", mode_name))
      $fatal(1, "plusarg +mode is missing");
    if (!$value$plusargs("state=%s", state))
      $fatal(1, "plusarg +state is missing");
    if (mode_name == "disabled")
      mode = 2'b00;
    else if (mode_name == "locked")
      mode = 2'b01;
    else if (mode_name == "bypass")
      mode = 2'b10;
    else
      $fatal(1, "unknown mode %s", mode_name);

    start_reference(0);
    wait_until(RESET_RELEASE_S);
    rst_n = 1;
    registers_ready();
    write_register(ADDRESS_IBIAS, ibias);
    write_register(ADDRESS_CTRL, (1 << CTRL_IBIAS_OVERRIDE) | (1 << CTRL_LOCK_DETECT));

    // reach the state, or wait settle_s in a mode with no state named
    if (state != "none") begin
      polls = 0;
      while (dut.control.state_name() != state) begin
        @(posedge dut.clk_half);
        polls++;
        if (polls > 4000)
          $fatal(1, "the sequencer never reached %s", state);
      end
    end
    wait_until(now_s() + settle_s);
    $display("stop requested at %0.3f ns in %s", $realtime / 1000, dut.control.state_name());

    if (ref_loss === 1'b1)
      $fatal(1, "ref_loss was already up before the reference stopped");
    stop_requested = 1;
    wait (!reference_on);
    limit_s = last_rise_s + 20 * period_s;
    // join_any and disable fork rather than disabling the named fork from inside, which never returns
    // in Verilator 5.046
    fork
      @(posedge ref_loss);
      wait_until(limit_s);
    join_any
    disable fork;
    if (ref_loss === 1'b1) begin
      flag_s = now_s();
      $display("result loss_periods %.6f", (flag_s - last_rise_s) / period_s);
    end else
      $display("result loss_periods none");
    wait_until(limit_s);
  endtask

  // mode changes
  // After lock the mode pins step through all six changes between disabled, locked and bypass, each held
  // for hold_s, and locked mode also until lock is flagged again. A reset in locked mode comes last.
  // delay_s shifts every change against the clocks.
  task automatic wait_for_lock();
    fork
      wait (lock === 1'b1);
      wait_until(now_s() + 12e-6);
    join_any
    disable fork;
    if (lock !== 1'b1)
      $fatal(1, "no lock within 12 us in locked mode");
  endtask

  task automatic mode_changes();
    real delay_s, hold_s;
    logic [11:0] steps;
    delay_s = real_plusarg("delay_s");
    hold_s = real_plusarg("hold_s");
    steps = {2'b10, 2'b00, 2'b01, 2'b00, 2'b10, 2'b01};
    start_reference(0);
    wait_until(RESET_RELEASE_S);
    rst_n = 1;
    wait_for_lock();
    wait_until(now_s() + delay_s);
    for (int index = 5; index >= 0; index--) begin
      mode = steps[2 * index +: 2];
      $display("mode %b at %0.3f ns", mode, $realtime / 1000);
      wait_until(now_s() + hold_s);
      if (mode == 2'b01) begin
        wait_for_lock();
        wait_until(now_s() + delay_s);
      end
    end
    rst_n = 0;
    $display("reset at %0.3f ns", $realtime / 1000);
    wait_until(now_s() + 50e-9);
    rst_n = 1;
    wait_until(now_s() + hold_s);
  endtask

  // phase step
  // The loop runs open until fb's period is known, then the pump is enabled half a period ahead of the
  // first compared fb edge and the reference placed step_s ahead of that edge.
  logic [BAND_BITS-1:0] preset_band;
  logic [4:0] preset_ibias;

  task automatic phase_step();
    real vctrl_v, step_s, feedback_s, feedback_period_s, compared_s;
    int cycles, band_code, ibias_code;
    vctrl_v = real_plusarg("vctrl_v");
    step_s = real_plusarg("step_s");
    cycles = int_plusarg("cycles");
    band_code = int_plusarg("band");
    ibias_code = int_plusarg("ibias");
    if (band_code < 0 || band_code >= BANDS || ibias_code < 0 || ibias_code > 31)
      $fatal(1, "band is 0 to %0d and ibias 0 to 31", BANDS - 1);

    preset_band = band_code;
    preset_ibias = ibias_code;
    force dut.band = preset_band;
    force dut.ibias = preset_ibias;
    force dut.div_en = 1;
    force dut.pump_en = 0;
    force dut.guard = 1;
    force dut.force_mid = 0;
    force dut.sel_pll = 1;
    force dut.sel_ref = 0;
    #1;
    dut.loop_filter.preset(vctrl_v);

    // the oscillator starts only once vctrl holds its preset, since the divider free-runs until then
    #1;
    force dut.vco_en = 1;

    repeat (3) @(posedge dut.fb);
    feedback_s = now_s();
    @(posedge dut.fb);
    feedback_period_s = now_s() - feedback_s;
    compared_s = now_s() + feedback_period_s;
    $display("open loop fb period %.3f ps", feedback_period_s * 1e12);

    start_reference(compared_s - step_s - refdiv2_delay_s);
    wait_until(compared_s - feedback_period_s / 2);
    force dut.pump_en = 1;
    fork
      forever @(posedge dut.ref_buf)
        $display("edge reference %.15e", now_s());
      forever @(posedge dut.fb)
        $display("edge feedback %.15e", now_s());
    join_none
    wait_until(compared_s + cycles * period_s);
  endtask

  // force settling
  // The logic is held in reset and its outputs forced, with the pump off as in an ACQUIRE band step.
  // Both filter nodes start at start_v, force is high for hold_s, and the filter is advanced to the
  // instant of each reading, since its outputs are otherwise up to one refresh old.
  task automatic force_settle();
    real start_v, hold_s, read_s;
    start_v = real_plusarg("start_v");
    hold_s = real_plusarg("hold_s");
    read_s = real_plusarg("read_s");
    if (hold_s < 0 || read_s < 0)
      $fatal(1, "hold_s and read_s must not be negative");

    force dut.vco_en = 0;
    force dut.div_en = 0;
    force dut.pump_en = 0;
    force dut.guard = 0;
    force dut.force_mid = 0;
    #1;
    dut.loop_filter.preset(start_v);

    wait_until(now_s() + 1e-9);
    force dut.force_mid = 1;
    wait_until(now_s() + hold_s);
    dut.loop_filter.advance();
    $display("result release_vctrl_v %.9f", dut.loop_filter.vctrl);
    $display("result release_node1_v %.9f", dut.loop_filter.node1);
    force dut.force_mid = 0;
    wait_until(now_s() + read_s);
    dut.loop_filter.advance();
    $display("result vctrl_v %.9f", dut.loop_filter.vctrl);
    $display("result node1_v %.9f", dut.loop_filter.node1);
  endtask

  initial begin
    wait (loaded);
    if (!$value$plusargs("scenario=%s", scenario))
      $fatal(1, "plusarg +scenario is missing");
    reference_hz = real_plusarg("reference_hz");
    if (reference_hz <= 0)
      $fatal(1, "reference_hz must be positive");
    period_s = 1 / reference_hz;
    if (scenario == "cold_start")
      cold_start();
    else if (scenario == "loss")
      loss();
    else if (scenario == "mode_changes")
      mode_changes();
    else if (scenario == "phase_step")
      phase_step();
    else if (scenario == "force_settle")
      force_settle();
    else
      $fatal(1, "unknown scenario %s", scenario);
    finish();
  end
endmodule
