// Test top for model/trock_checks.sv: one planted breach or a clean run, chosen by +case
`timescale 1ps/1fs

module model_checks_tb;
  import trock_model::*;

  logic ref_in = 0, rst_n = 1, clk4 = 0, out_p = 0, vco_on = 0, free_running = 0, pump_en = 1;
  logic ref_loss = 0, lock = 0, update = 0;
  logic [BAND_BITS-1:0] band = 3;
  real vctrl = 0.6;
  string name;
  bit reference_on = 1, output_follows = 1;

  trock_checks checks (
    .ref_in(ref_in), .rst_n(rst_n), .clk4(clk4), .out_p(out_p), .vco_on(vco_on),
    .free_running(free_running), .pump_en(pump_en), .band(band), .ref_loss(ref_loss), .lock(lock),
    .vctrl(vctrl), .update(update)
  );

  // 195 MHz reference, 1.56 GHz clk4, out_p following clk4
  always begin
    #2564.1 ref_in = reference_on;
    #2564.1 ref_in = 0;
  end

  always #320.5 clk4 = ~clk4;

  always @(clk4)
    if (output_follows)
      out_p = clk4;

  always #1000 update = ~update;

  initial begin
    load_parameters();
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "no +case");
    #50000;

    if (name == "pulse") begin
      // a clk4 high phase cut to 100 ps
      @(posedge out_p);
      output_follows = 0;
      #100 out_p = 0;
      @(negedge clk4);
      output_follows = 1;
    end else if (name == "prescaler") begin
      vco_on = 1;
      #1000 free_running = 1;
      #1000 free_running = 0;
    end else if (name == "loss" || name == "clean") begin
      @(posedge ref_in);
      reference_on = 0;
      if (name == "clean") begin
        #30000 ref_loss = 1;
        pump_en = 0;
      end
      #50000 band = name == "clean" ? 3 : 4;
    end else if (name == "false_flag") begin
      #1000 ref_loss = 1;
      #1000 ref_loss = 0;
    end else if (name == "window") begin
      lock = 1;
      #5000 vctrl = vwin_hi_v + 0.01;
      #5000 vctrl = 0.6;
    end else
      $fatal(1, "unknown case %s", name);

    #20000;
    $display("result violations %0d", checks.violations);
    $display("result done 1");
    $finish;
  end
endmodule
