// Clock phase integrated in cycles along the filter's exact vctrl trajectory, one tick a half cycle
`timescale 1ps/1fs

module phase_accumulator (
  input  logic       run,
  input  logic       ring,
  input  logic [4:0] code,
  input  real        vctrl,
  input  real        node1,
  input  real        amps,
  input  logic       forcing,
  input  logic       update,
  output logic       tick,
  output real        frequency_hz
);
  import trock_model::*;

  // The clock runs at the oscillator's table over 4 (ring low, code = band) or at the divider's
  // free-running table (ring high, code = Ibias code). Between filter updates the frequency is
  // taken as linear in vctrl about the anchor, and the integral of vctrl is exact.
  real anchor_s, anchor_vctrl, anchor_node1, anchor_amps;
  bit anchor_forcing;
  real anchor_hz, gain;
  real phase;
  logic active;

  initial begin
    tick = 0;
    active = 0;
    phase = 0;
    anchor_s = 0;
    anchor_vctrl = 0;
    anchor_node1 = 0;
    anchor_amps = 0;
    anchor_forcing = 0;
    anchor_hz = 0;
    gain = 0;
    frequency_hz = 0;
  end

  // $realtime is taken into a variable first: Verilator 5.046 truncates $realtime to whole time units
  // when it is multiplied
  function automatic real now_s();
    realtime now;
    now = $realtime;
    return now * 1e-12;
  endfunction

  // phase gained and vctrl reached after the next seconds
  task automatic look_ahead(input real seconds, output real cycles, output real vctrl_after, output real node1_after);
    real integral;
    if (anchor_forcing)
      force_step(anchor_vctrl, anchor_node1, seconds, vctrl_after, node1_after, integral);
    else
      filter_step(anchor_vctrl, anchor_node1, anchor_amps, seconds, vctrl_after, node1_after, integral);
    cycles = anchor_hz * seconds + gain * (integral - anchor_vctrl * seconds);
  endtask

  task automatic linearise();
    if (!active) begin
      anchor_hz = 0;
      gain = 0;
    end else if (ring)
      free_running_point(code, anchor_vctrl, anchor_hz, gain);
    else begin
      oscillator_point(code, anchor_vctrl, anchor_hz, gain);
      anchor_hz = anchor_hz / 4;
      gain = gain / 4;
    end
    frequency_hz = anchor_hz;
  endtask

  // Brings the phase and the anchor up to now along the trajectory in force
  task automatic catch_up();
    real seconds, cycles, vctrl_after, node1_after;
    if (!loaded)
      return;
    seconds = now_s() - anchor_s;
    if (seconds > 0) begin
      look_ahead(seconds, cycles, vctrl_after, node1_after);
      if (active)
        phase += cycles;
      anchor_vctrl = vctrl_after;
      anchor_node1 = node1_after;
    end
    anchor_s = now_s();
    linearise();
  endtask

  // Newton steps on the phase still to go, stopping under 1e-9 of a cycle; the delay is then rounded
  // to 1 fs by the time precision
  task automatic seconds_to_tick(output real seconds);
    real remaining, rate, cycles, vctrl_after, node1_after;
    remaining = 0.5 - phase;
    seconds = remaining > 0 ? remaining / anchor_hz : 0;
    if (remaining > 0 && gain != 0)
      for (int step = 0; step < 4; step++) begin
        look_ahead(seconds, cycles, vctrl_after, node1_after);
        if (magnitude(cycles - remaining) < 1e-9)
          break;
        rate = anchor_hz + gain * (vctrl_after - anchor_vctrl);
        if (rate <= 0)
          break;
        seconds -= (cycles - remaining) / rate;
        if (seconds < 0)
          seconds = 0;
      end
  endtask

  real delay_s;
  // Every change of the trajectory counts here, and the wait for the next tick ends on it, so that the
  // tick is placed again from the new anchor.
  int unsigned moves = 0;

  always begin : waiting
    int unsigned seen;
    seen = moves;
    if (active && anchor_hz > 0) begin
      seconds_to_tick(delay_s);
      fork
        #(delay_s * 1e12);
        wait (moves != seen);
      join_any
      disable fork;
      if (moves == seen) begin
        catch_up();
        phase -= 0.5;
        tick = ~tick;
      end
    end else
      wait (moves != seen);
  end

  always @(update) begin
    catch_up();
    anchor_vctrl = vctrl;
    anchor_node1 = node1;
    anchor_amps = amps;
    anchor_forcing = forcing === 1'b1;
    linearise();
    moves++;
  end

  always @(run or ring or code) begin
    catch_up();
    if (run !== active)
      phase = 0;
    active = run === 1'b1;
    linearise();
    moves++;
  end
endmodule
