// Logic bench with the bench-side plant, for the cases that need a misbehaving analog part
`timescale 1ps/1fs

module tb_plant;

`define CTRL ctrl
`define EXTRA_OUTPUTS 1'b0
`define LOSS_TRIALS 4

    logic clk_half, fb, fb2, hi, lo, pll_on, ref_on;
    logic vco_en, div_en, pump_en, guard, force_mid, sel_pll, sel_ref, lock, ref_loss, cal_fail;
    logic [3:0] band;
    logic [4:0] ibias;
    logic [7:0] reg_rdata;

`include "scenarios.svh"

    trock_ctrl ctrl (
        .clk_half(clk_half), .fb(fb), .fb2(fb2), .rst_n(rst_n), .mode(mode),
        .reg_clk(reg_clk), .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .hi(hi), .lo(lo), .pll_on(pll_on), .ref_on(ref_on),
        .vco_en(vco_en), .div_en(div_en), .pump_en(pump_en), .guard(guard), .\force (force_mid),
        .band(band), .ibias(ibias), .sel_pll(sel_pll), .sel_ref(sel_ref),
        .lock(lock), .ref_loss(ref_loss), .cal_fail(cal_fail)
    );

    ctrl_plant #(.BANDS(BANDS)) plant (
        .reference(reference), .clk_half(clk_half), .fb(fb), .fb2(fb2), .hi(hi), .lo(lo),
        .pll_on(pll_on), .ref_on(ref_on),
        .vco_en(vco_en), .div_en(div_en), .pump_en(pump_en), .force_mid(force_mid),
        .band(band), .ibias(ibias), .sel_pll(sel_pll), .sel_ref(sel_ref), .ref_loss(ref_loss)
    );

    always @(reference_hz)
        plant.reference_hz = reference_hz;

    // counts returned to the sequencer
    int counts [$];

    always @(posedge clk_half)
        if (ctrl.measure_done) begin
            counts.push_back(ctrl.measure_count);
            $display("count %0d of code %0d band %0d", ctrl.measure_count, ibias, band);
        end

    // Free-running fb2 that is linear in the code, with code 16 at offset (fraction) from the target
    // at the reference and a step (fraction) a code.
    task automatic linear_codes(input real hz, input real offset, input real step);
        for (int code = 0; code < 32; code++)
            plant.free_fb2_hz[code] = 2 * hz * (1 + offset + step * (code - 16));
    endtask

    // fb2 running at low_hz at code 0 and high_hz at code 31, linear between
    task automatic span_codes(input real low_hz, input real high_hz);
        for (int code = 0; code < 32; code++)
            plant.free_fb2_hz[code] = low_hz + (high_hz - low_hz) * code / 31;
    endtask

    // divider rates for the loss cases, code 0 at the slowest corner's 184 MHz at fb2
    task automatic set_code_rates();
        span_codes(184e6, 625e6);
    endtask

    task automatic wait_end(input real limit_ns, output logic [2:0] final_state);
        real deadline = now_ns() + limit_ns;
        while (now_ns() < deadline && ctrl.state !== S_STANDBY && ctrl.state !== S_CAL_FAIL
               && ctrl.state !== S_LOCKED)
            #1000;
        #50000;
        final_state = ctrl.state;
        $display("ended in %s after %0.2f us, ibias %0d", ctrl.state_name(), now_ns() / 1000, ibias);
    endtask

    // L7: code 16 is 0.75 % fast and code 15 2.2 % slow, at several window phases
    task automatic case_calibration(input real hz, input real phase);
        logic [2:0] final_state;
        linear_codes(hz, 0.0075, 0.0295);
        plant.fb2_start_ps = phase * 1e12 / hz;
        power_up(hz, MODE_DISABLED, 0.0);
        wait_end(6000, final_state);
        if (final_state !== S_STANDBY || ibias !== 5'd16)
            fail("code 16 not chosen");
    endtask

    task automatic case_no_code_fits(input real scale);
        logic [2:0] final_state;
        linear_codes(195e6, 0.0, 0.03);
        for (int code = 0; code < 32; code++)
            plant.free_fb2_hz[code] = scale * plant.free_fb2_hz[code];
        power_up(195e6, MODE_LOCKED, 0.2);
        wait_end(6000, final_state);
        if (final_state !== S_CAL_FAIL || cal_fail !== 1'b1 || vco_en !== 1'b0)
            fail("no clean CAL_FAIL");
    endtask

    // S3: nothing comes back from the fb domain
    task automatic case_fb_stopped();
        logic [2:0] final_state;
        for (int code = 0; code < 32; code++)
            plant.free_fb2_hz[code] = 0;
        power_up(195e6, MODE_LOCKED, 0.4);
        wait_end(6000, final_state);
        if (final_state !== S_CAL_FAIL || cal_fail !== 1'b1)
            fail("no CAL_FAIL within 6 us");
    endtask

    // L10: codes from first_dead upward do not oscillate
    task automatic case_dead_codes(input real offset, input int first_dead, input int low, input int high);
        logic [2:0] final_state;
        linear_codes(195e6, offset, 0.03);
        for (int code = first_dead; code < 32; code++)
            plant.free_fb2_hz[code] = 0;
        power_up(195e6, MODE_DISABLED, 0.6);
        wait_end(6000, final_state);
        if (final_state == S_STANDBY && (ibias < low || ibias > high))
            fail("fit at a wrong code");
        else if (final_state != S_STANDBY && final_state != S_CAL_FAIL)
            fail("neither a fit nor CAL_FAIL");
    endtask

    // Every band too slow or too fast: the search ends on the end band, and ACQUIRE fails there at once.
    task automatic case_no_band_fits(input real scale, input logic [3:0] end_band);
        logic [2:0] final_state;
        for (int index = 0; index < BANDS; index++)
            plant.band_hz[index] = scale * plant.band_hz[index];
        power_up(195e6, MODE_LOCKED, 0.8);
        wait_end(12000, final_state);
        if (final_state !== S_CAL_FAIL || cal_fail !== 1'b1 || pump_en !== 1'b0)
            fail("no clean CAL_FAIL");
        if (band !== end_band)
            fail($sformatf("failed on band %0d, not %0d", band, end_band));
    endtask

    // R3: every count at a fixed fb rate is within one of its expected value
    task automatic case_fb_rate(input real fb_hz, input real hz);
        real expected = 64 * fb_hz / hz;
        plant.fixed_fb2_hz = 2 * fb_hz;
        power_up(hz, MODE_DISABLED, 0.3);
        #5000000;
        $display("expected count %0.2f, %0d counts", expected, counts.size());
        if (counts.size() < 6)
            fail("fewer than six counts");
        foreach (counts[index])
            if (counts[index] < $floor(expected) || counts[index] > $ceil(expected))
                fail($sformatf("count %0d", counts[index]));
    endtask

    // R4: fb2 at the fastest code and the reference at 191 MHz
    task automatic case_fb2_fastest();
        plant.fixed_fb2_hz = 625e6;
        power_up(191e6, MODE_DISABLED, 0.5);
        fork : watch
            begin
                @(posedge ref_loss);
                fail("false ref_loss");
            end
            #10000000;
        join_any
        disable watch;
    endtask

    // A loss in CAL_FAIL is flagged and cleared, and the part stays failed.
    task automatic case_loss_cal_fail();
        logic [2:0] final_state;
        real stop_ps, periods;
        linear_codes(199e6, -0.5, 0.01);
        power_up(199e6, MODE_LOCKED, 0.4);
        wait_end(6000, final_state);
        if (final_state !== S_CAL_FAIL) begin
            fail("no CAL_FAIL");
            return;
        end
        #500000;
        @(posedge reference);
        reference_running = 1'b0;
        stop_ps = last_rise_ps;
        fork : watch
            @(posedge ref_loss);
            #(20e12 / reference_hz);
        join_any
        disable watch;
        periods = ($realtime - stop_ps) * reference_hz * 1e-12;
        $display("ref_loss after %0.2f periods", periods);
        if (ref_loss !== 1'b1 || periods > 8)
            fail("ref_loss missing or late");
        #500000;
        reference_running = 1'b1;
        #1000000;
        if (ref_loss !== 1'b0 || ctrl.state !== S_CAL_FAIL || cal_fail !== 1'b1)
            fail("flag not cleared or CAL_FAIL left");
    endtask

    // Register map: reset values, read-back, overrides and the status fields
    task automatic case_registers();
        logic [2:0] final_state;
        linear_codes(195e6, 0.01, 0.03);
        power_up(195e6, MODE_DISABLED, 0.5);
        expect_register(4'h0, 8'h08, "CTRL after reset");
        expect_register(4'h4, 8'h41, "LOCKCFG after reset");
        wait_end(6000, final_state);
        wait_crossings();
        expect_register(4'h3, {3'b000, 2'b00, S_STANDBY}, "STATUS in STANDBY");
        expect_register(4'h1, {3'b000, ibias}, "IBIAS");
        expect_register(4'h5, 8'(counts[$]), "CALCOUNT");
        write_register(4'h4, 8'h52);
        expect_register(4'h4, 8'h52, "LOCKCFG");
        write_register(4'h2, 8'hfb);
        write_register(4'h0, 8'h0c);
        wait_crossings();
        if (band !== 4'd11)
            fail("band override not at the pins");
        expect_register(4'h2, 8'h0b, "BAND");
        expect_register(4'h0, 8'h0c, "CTRL");
        expect_register(4'h7, 8'h00, "unused address");
        write_register(4'h1, 8'h03);
        write_register(4'h0, 8'h0a);
        wait_crossings();
        expect_register(4'h1, 8'h03, "IBIAS override");
        if (ibias !== 5'd3)
            fail("Ibias override not at the pins");
    endtask

    // D2: leaving STANDBY for locked mode calibrates Ibias again, so a free-running table that moved
    // by four codes while the part idled locks at the new code, not at the one of the first calibration.
    task automatic case_standby_recalibration();
        logic [2:0] final_state;
        real lock_ns;
        bit reached;
        linear_codes(195e6, 0.0075, 0.0295);
        power_up(195e6, MODE_DISABLED, 0.4);
        wait_end(6000, final_state);
        if (final_state !== S_STANDBY || ibias !== 5'd16) begin
            fail("code 16 not chosen before the move");
            return;
        end
        linear_codes(195e6, 0.0075 - 4 * 0.0295, 0.0295);
        #1000000;
        mode = MODE_LOCKED;
        wait_state(S_IBIAS_CAL, 2000, reached);
        if (!reached)
            fail("no IBIAS_CAL on leaving STANDBY");
        wait_lock(16000, lock_ns);
        if (lock_ns < 0)
            fail("no lock after STANDBY");
        else if (ibias !== 5'd20)
            fail($sformatf("locked at code %0d, not 20", ibias));
    endtask

    // CAL_FAIL is left by a restart, which then runs the whole sequence to lock.
    task automatic case_restart();
        logic [2:0] final_state;
        real lock_ns;
        linear_codes(195e6, -0.6, 0.01);
        power_up(195e6, MODE_LOCKED, 0.5);
        wait_end(6000, final_state);
        if (final_state !== S_CAL_FAIL) begin
            fail("no CAL_FAIL");
            return;
        end
        linear_codes(195e6, 0.01, 0.03);
        write_register(4'h0, 8'h09);
        #100000;
        if (cal_fail !== 1'b0)
            fail("cal_fail not cleared by the restart");
        wait_lock(16000, lock_ns);
        if (lock_ns < 0)
            fail("no lock after the restart");
    endtask

    // A 3 % frequency error in LOCKED drops lock, and lock returns once it is gone. One count in a
    // window of 64 cycles is 0.8 %, and the tolerance is one count.
    task automatic case_lock_watch();
        real lock_ns;
        power_up(195e6, MODE_LOCKED, 0.3);
        wait_lock(16000, lock_ns);
        if (lock_ns < 0) begin
            fail("no lock");
            return;
        end
        plant.fixed_fb2_hz = 2 * 195e6 * 1.03;
        #2000000;
        if (lock !== 1'b0)
            fail("lock kept with fb 3 % off");
        plant.fixed_fb2_hz = 0;
        wait_lock(4000, lock_ns);
        if (lock_ns < 0)
            fail("lock not regained");
        if (ctrl.state !== S_LOCKED)
            fail("LOCKED left");
    endtask

    // Bands 180 MHz apart: the search keeps band 7, whose lock point lies below the window, and
    // ACQUIRE steps once to band 8, a step that carries into the top bit.
    task automatic case_band_step();
        real lock_ns;
        for (int index = 0; index < BANDS; index++)
            plant.band_hz[index] = 32 * 195e6 + 130e6 - (index - 7) * 180e6;
        power_up(195e6, MODE_LOCKED, 0.6);
        wait_lock(16000, lock_ns);
        if (lock_ns < 0)
            fail("no lock");
        else if (band !== 4'd8)
            fail($sformatf("locked on band %0d", band));
    endtask

    // A reference that returns for a few periods and stops again keeps the flag up and the codes
    // frozen, and the loop locks once it stays.
    task automatic case_loss_flapping();
        real lock_ns;
        logic [3:0] band_before;
        power_up(195e6, MODE_LOCKED, 0.1);
        wait_lock(16000, lock_ns);
        if (lock_ns < 0) begin
            fail("no lock before the outage");
            return;
        end
        band_before = band;
        for (int burst = 0; burst < 3; burst++) begin
            @(posedge reference);
            reference_running = 1'b0;
            #300000;
            if (ref_loss !== 1'b1)
                fail("ref_loss not up during the outage");
            reference_running = 1'b1;
            repeat (6 + 2 * burst) @(posedge reference);
        end
        if (ref_loss !== 1'b1 || ctrl.state !== S_REF_WAIT || band !== band_before)
            fail("flag dropped, REF_WAIT left or band moved between bursts");
        wait_lock(8000, lock_ns);
        if (lock_ns < 0)
            fail("no lock once the reference stayed");
    endtask

    // Override jumps between the slowest and the fastest code at 191 MHz must never raise ref_loss.
    task automatic case_code_jumps();
        logic [2:0] final_state;
        span_codes(184e6, 625e6);
        power_up(191e6, MODE_DISABLED, 0.2);
        write_register(ADDR_CTRL, 8'h0a);
        fork : watch
            begin
                @(posedge ref_loss);
                fail("false ref_loss after a code change");
            end
            for (int jump = 0; jump < 12; jump++) begin
                write_register(ADDR_IBIAS, jump[0] ? 8'd31 : 8'd0);
                #(100000 + 37000 * jump);
            end
        join_any
        disable watch;
    endtask

    // With no reference at all, fb2 alone must raise ref_loss after reset.
    task automatic case_no_reference();
        real release_ps;
        span_codes(184e6, 625e6);
        #1000;
        rst_n = 1'b0;
        #100000;
        checking = 1'b1;
        rst_n = 1'b1;
        release_ps = $realtime;
        fork : watch
            @(posedge ref_loss);
            #200000;
        join_any
        disable watch;
        if (ref_loss !== 1'b1)
            fail("no ref_loss 200 ns after reset release");
        else
            $display("ref_loss %0.1f ns after reset release", ($realtime - release_ps) / 1000);
        if (pump_en !== 1'b0 || vco_en !== 1'b0 || div_en !== 1'b1 || ibias !== 5'd16)
            fail("blocks not at their reset state");
    endtask

    initial begin
        bit known;
        real limit_us;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "plusarg +case is missing");
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = 60;
        fork
            begin
                #(limit_us * 1e6);
                fail("simulated time limit reached");
                finish_case();
            end
        join_none

        run_shared_case(case_name, known);
        if (!known) begin
            known = 1'b1;
                if (case_name == "calibration_199_phase0")       case_calibration(199e6, 0.0);
                else if (case_name == "calibration_199_phase1")  case_calibration(199e6, 0.25);
                else if (case_name == "calibration_199_phase2")  case_calibration(199e6, 0.5);
                else if (case_name == "calibration_199_phase3")  case_calibration(199e6, 0.75);
                else if (case_name == "calibration_191_phase0")  case_calibration(191e6, 0.1);
                else if (case_name == "calibration_191_phase1")  case_calibration(191e6, 0.6);
                else if (case_name == "no_code_fits_slow")       case_no_code_fits(0.5);
                else if (case_name == "no_code_fits_fast")       case_no_code_fits(2.5);
                else if (case_name == "fb_stopped")              case_fb_stopped();
                else if (case_name == "dead_codes_high")         case_dead_codes(-0.18, 24, 21, 23);
                else if (case_name == "dead_codes_above_target") case_dead_codes(-0.012, 17, 16, 16);
                else if (case_name == "no_band_fits_slow")       case_no_band_fits(0.92, 4'd0);
                else if (case_name == "no_band_fits_fast")       case_no_band_fits(1.10, 4'd15);
                else if (case_name == "fb_plus_1pct")            case_fb_rate(195e6 * 1.01, 195e6);
                else if (case_name == "fb_minus_1pct")           case_fb_rate(195e6 * 0.99, 195e6);
                else if (case_name == "fb_312mhz")               case_fb_rate(312e6, 195e6);
                else if (case_name == "fb2_fastest_191")         case_fb2_fastest();
                else if (case_name == "loss_cal_fail")           case_loss_cal_fail();
                else if (case_name == "registers")               case_registers();
                else if (case_name == "restart_after_cal_fail")  case_restart();
                else if (case_name == "standby_recalibration")   case_standby_recalibration();
                else if (case_name == "lock_watch")              case_lock_watch();
                else if (case_name == "acquire_band_step")       case_band_step();
                else if (case_name == "loss_flapping")           case_loss_flapping();
                else if (case_name == "code_jumps_191")          case_code_jumps();
                else if (case_name == "no_reference")            case_no_reference();
                else known = 1'b0;
        end
        if (!known)
            $fatal(1, "unknown case %s", case_name);
        finish_case();
    end

endmodule
