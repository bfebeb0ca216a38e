// Trock control logic: sequencer, registers, calibration counters, lock detector and watchdog.
// The sequencer and lock decisions run on clk_half, the counters run on fb behind a synchronised
// window and a request and acknowledge, and the watchdog runs on fb2. The registers run on reg_clk,
// the integrator's bus clock, and their fields reach clk_half through held words and toggles. While
// ref_loss is high clk_half has stopped, so pump_en, lock and the output selects are gated from the
// fb2 side.
module trock_ctrl (
    input  logic       clk_half,
    input  logic       fb,
    input  logic       fb2,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       reg_clk,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    input  logic       hi,
    input  logic       lo,
    input  logic       pll_on,
    input  logic       ref_on,
    output logic       vco_en,
    output logic       div_en,
    output logic       pump_en,
    output logic       guard,
    output logic       \force ,
    output logic [3:0] band,
    output logic [4:0] ibias,
    output logic       sel_pll,
    output logic       sel_ref,
    output logic       lock,
    output logic       ref_loss,
    output logic       cal_fail
);

    // resets
    logic rst_half_n, rst_fb_n, rst_fb2_n, rst_reg_n, ref_good, ref_lost, lock_found;

    ctrl_reset_sync half_reset (.clk(clk_half), .arst_n(rst_n), .rst_n(rst_half_n));
    ctrl_reset_sync fb_reset (.clk(fb), .arst_n(rst_n), .rst_n(rst_fb_n));
    ctrl_reset_sync fb2_reset (.clk(fb2), .arst_n(rst_n), .rst_n(rst_fb2_n));
    ctrl_reset_sync reg_reset (.clk(reg_clk), .arst_n(rst_n), .rst_n(rst_reg_n));

    // ref_loss is seen on clk_half at once and released two cycles after it clears, because
    // clk_half itself stops while the flag rises
    ctrl_reset_sync loss_hold (.clk(clk_half), .arst_n(rst_n && !ref_loss), .rst_n(ref_good));
    assign ref_lost = !ref_good;

    // inputs on clk_half
    logic [1:0] mode_seen, mode_last, mode_half;
    logic       hi_half, lo_half, pll_on_half, ref_on_half;

    ctrl_sync #(.WIDTH(6)) input_sync (
        .clk(clk_half), .rst_n(rst_half_n),
        .d({mode, hi, lo, pll_on, ref_on}),
        .q({mode_seen, hi_half, lo_half, pll_on_half, ref_on_half})
    );

    // a mode is taken only once two samples agree, so a skewed change never passes through 01
    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            mode_last <= 2'b00;
            mode_half <= 2'b00;
        end else begin
            mode_last <= mode_seen;
            if (mode_seen == mode_last)
                mode_half <= mode_seen;
        end
    end

    // registers
    logic       restart, ibias_force, band_force, lock_enable;
    logic [4:0] ibias_value;
    logic [3:0] band_value;
    logic [3:0] lock_window, lock_tolerance;
    logic [2:0] state;
    logic [7:0] cal_count;

    // STATUS takes lock from clk_half flops, since the lock pin is cleared by ref_loss on fb2
    ctrl_regs regs (
        .reg_clk(reg_clk), .rst_reg_n(rst_reg_n),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .clk_half(clk_half), .rst_half_n(rst_half_n),
        .ibias_in_use(ibias), .band_in_use(band),
        .lock(lock_found && !ref_lost), .ref_lost(ref_lost), .cal_fail(cal_fail), .state(state), .cal_count(cal_count),
        .restart(restart), .ibias_force(ibias_force), .ibias_value(ibias_value),
        .band_force(band_force), .band_value(band_value),
        .lock_enable(lock_enable), .lock_window(lock_window), .lock_tolerance(lock_tolerance)
    );

    // sequencer
    logic       seq_start, seq_abort, lock_start, lock_run;
    logic [7:0] seq_settle, seq_cycles, lock_cycles;
    logic       measure_done;
    logic [9:0] measure_count;
    logic [4:0] ibias_code;
    logic [3:0] band_code;
    logic       vco_on, pump_on, force_on, guard_on, pll_select, ref_select, failed;

    ctrl_sequencer sequencer (
        .clk(clk_half), .rst_n(rst_half_n),
        .mode(mode_half), .ref_lost(ref_lost), .hi(hi_half), .lo(lo_half),
        .pll_on(pll_on_half), .ref_on(ref_on_half), .restart(restart),
        .ibias_force(ibias_force), .ibias_value(ibias_value),
        .band_force(band_force), .band_value(band_value),
        .measure_done(measure_done), .measure_count(measure_count),
        .measure_start(seq_start), .measure_abort(seq_abort),
        .settle_cycles(seq_settle), .count_cycles(seq_cycles),
        .state(state), .ibias_code(ibias_code), .band_code(band_code), .cal_count(cal_count),
        .vco_on(vco_on), .pump_on(pump_on), .force_on(force_on), .guard_on(guard_on),
        .pll_select(pll_select), .ref_select(ref_select), .cal_fail(failed), .lock_run(lock_run)
    );

    ctrl_lock_detect lock_detect (
        .clk(clk_half), .rst_n(rst_half_n),
        .enable(lock_run && lock_enable && !ref_lost),
        .window_length(lock_window), .tolerance(lock_tolerance),
        .measure_done(measure_done), .measure_count(measure_count),
        .measure_start(lock_start), .count_cycles(lock_cycles), .lock(lock_found)
    );

    // fb counter, shared by the searches and the lock detector
    ctrl_measure #(.WIDTH(10)) measure (
        .clk_half(clk_half), .rst_half_n(rst_half_n), .fb(fb), .rst_fb_n(rst_fb_n),
        .start(seq_start || lock_start),
        .abort(seq_abort),
        .settle_cycles(lock_run ? 8'd1 : seq_settle),
        .count_cycles(lock_run ? lock_cycles : seq_cycles),
        .done(measure_done), .count(measure_count)
    );

    // codes to the pins
    // A change of a code or of vco_on raises rate_hold at once and reaches the pins two clk_half
    // cycles later, and rate_hold stays up two cycles beyond that. The watchdog keeps its widest limit
    // meanwhile, because a limit trained on a slower code would raise a false ref_loss.
    logic [4:0] ibias_next;
    logic [3:0] band_next;
    logic [9:0] decided_key;
    logic       rate_changed, rate_hold;
    logic [2:0] hold_count;
    logic [4:0] ibias_delay [0:2];
    logic [3:0] band_delay [0:2];

    assign ibias_next   = ibias_force ? ibias_value : ibias_code;
    assign band_next    = band_force ? band_value : band_code;
    assign rate_changed = decided_key != {vco_on, band_next, ibias_next};

    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            decided_key <= {1'b0, 4'd0, 5'd16};
            hold_count  <= '0;
            rate_hold   <= 1'b0;
            for (int stage = 0; stage < 3; stage++) begin
                ibias_delay[stage] <= 5'd16;
                band_delay[stage]  <= 4'd0;
            end
        end else begin
            decided_key <= {vco_on, band_next, ibias_next};
            if (rate_changed)
                hold_count <= 3'd4;
            else if (hold_count != '0)
                hold_count <= hold_count - 1'b1;
            rate_hold <= rate_changed || hold_count > 3'd1;

            ibias_delay[0] <= ibias_next;
            ibias_delay[1] <= ibias_delay[0];
            ibias_delay[2] <= ibias_delay[1];
            // band frozen while the reference is lost
            if (!ref_lost) begin
                band_delay[0] <= band_next;
                band_delay[1] <= band_delay[0];
                band_delay[2] <= band_delay[1];
            end
        end
    end

    // watchdog and holdover selects on fb2
    logic pll_block, ref_block;

    ctrl_watchdog watchdog (
        .fb2(fb2), .rst_n(rst_fb2_n), .clk_half(clk_half), .rate_hold(rate_hold), .ref_loss(ref_loss)
    );

    ctrl_holdover holdover (
        .fb2(fb2), .rst_n(rst_fb2_n), .mode(mode), .ref_loss(ref_loss),
        .pll_block(pll_block), .ref_block(ref_block)
    );

    // outputs
    // The gate holds the oscillator on until its own select has closed, so no clk4 pulse is cut.
    assign vco_en   = vco_on || pll_on;
    // the prescaler always runs, because the watchdog lives on fb2
    assign div_en   = 1'b1;
    assign pump_en  = pump_on && !ref_loss;
    assign guard    = guard_on;
    assign \force  = force_on;
    assign band     = band_delay[2];
    assign ibias    = ibias_delay[2];
    assign sel_pll  = pll_select && !pll_block;
    assign sel_ref  = ref_select && !ref_block;
    assign lock     = lock_found && !ref_loss;
    assign cal_fail = failed;

    // state name for benches, never called in the logic
    function automatic string state_name();
        case (state)
            3'd0:    return "IBIAS_CAL";
            3'd1:    return "BAND_SEARCH";
            3'd2:    return "ACQUIRE";
            3'd3:    return "LOCKED";
            3'd4:    return "CAL_FAIL";
            3'd5:    return "STANDBY";
            3'd6:    return "REF_WAIT";
            default: return "UNKNOWN";
        endcase
    endfunction

endmodule
