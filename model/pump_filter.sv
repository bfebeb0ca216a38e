// Charge pump into the second-order filter: icp_up_a in while up is set, icp_down_a out while dn is set,
// vctrl on C2 and its own load, R and C1 behind it; force pulls both nodes to force_v through their legs
`timescale 1ps/1fs

module pump_filter_model (
  input  logic up,
  input  logic dn,
  input  logic en,
  input  logic force_mid,
  output real  vctrl,
  output real  node1,
  output real  amps,
  output logic forcing,
  output logic update
);
  import trock_model::*;

  // Every change of current or force and every refresh advances the exact solution to now and
  // publishes the new trajectory. amps and forcing hold the law in effect since the last advance.
  // update toggles in the NBA region, after the real outputs have settled.
  localparam real REFRESH_PS = 1000;

  real anchor_s;

  initial begin
    vctrl = 0;
    node1 = 0;
    amps = 0;
    forcing = 0;
    anchor_s = 0;
    update = 0;
  end

  function automatic real clamp(input real volts);
    return volts < 0 ? 0 : volts > vdd_v ? vdd_v : volts;
  endfunction

  // $realtime is taken into a variable first: Verilator 5.046 truncates $realtime to whole time units
  // when it is multiplied
  function automatic real now_s();
    realtime now;
    now = $realtime;
    return now * 1e-12;
  endfunction

  task automatic advance();
    real seconds = now_s() - anchor_s;
    real vctrl_after, node1_after, integral;
    if (seconds > 0) begin
      if (forcing)
        force_step(vctrl, node1, seconds, vctrl_after, node1_after, integral);
      else
        filter_step(vctrl, node1, amps, seconds, vctrl_after, node1_after, integral);
      vctrl = clamp(vctrl_after);
      node1 = clamp(node1_after);
    end
    anchor_s = now_s();
  endtask

  task automatic publish();
    forcing = force_mid === 1'b1;
    if (en === 1'b1 && !forcing)
      amps = (up === 1'b1 ? icp_up_a : 0) - (dn === 1'b1 ? icp_down_a : 0);
    else
      amps = 0;
    update <= ~update;
  endtask

  // Starts both nodes at the given level, for benches that begin near lock
  task automatic preset(input real volts);
    advance();
    vctrl = volts;
    node1 = volts;
    publish();
  endtask

  always @(up or dn or en or force_mid)
    if (loaded) begin
      advance();
      publish();
    end

  always begin
    #(REFRESH_PS);
    if (loaded) begin
      advance();
      publish();
    end
  end
endmodule
