// Start-up sequencer on clk_half: Ibias calibration, band search, acquisition and lock.
// IBIAS_CAL runs a five-bit binary search on the free-running divider and then counts the other code
// of the pair that straddles the target, keeping the nearer one if it fits. BAND_SEARCH runs a
// four-bit search with vctrl forced to mid-rail, and ACQUIRE closes the loop and may step the band
// twice on hi or lo. A lost reference parks the sequence in REF_WAIT until the watchdog clears.
// Leaving STANDBY for locked mode starts again at IBIAS_CAL.
module ctrl_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       ref_lost,
    input  logic       hi,
    input  logic       lo,
    input  logic       pll_on,
    input  logic       ref_on,
    input  logic       restart,
    input  logic       ibias_force,
    input  logic [4:0] ibias_value,
    input  logic       band_force,
    input  logic [3:0] band_value,
    input  logic       measure_done,
    input  logic [9:0] measure_count,
    output logic       measure_start,
    output logic       measure_abort,
    output logic [7:0] settle_cycles,
    output logic [7:0] count_cycles,
    output logic [2:0] state,
    output logic [4:0] ibias_code,
    output logic [3:0] band_code,
    output logic [7:0] cal_count,
    output logic       vco_on,
    output logic       pump_on,
    output logic       force_on,
    output logic       guard_on,
    output logic       pll_select,
    output logic       ref_select,
    output logic       cal_fail,
    output logic       lock_run
);

    localparam logic [2:0] IBIAS_CAL   = 3'd0;
    localparam logic [2:0] BAND_SEARCH = 3'd1;
    localparam logic [2:0] ACQUIRE     = 3'd2;
    localparam logic [2:0] LOCKED      = 3'd3;
    localparam logic [2:0] CAL_FAIL    = 3'd4;
    localparam logic [2:0] STANDBY     = 3'd5;
    localparam logic [2:0] REF_WAIT    = 3'd6;

    localparam logic [1:0] MODE_LOCKED = 2'b01;
    localparam logic [1:0] MODE_BYPASS = 2'b10;

    localparam logic [9:0] IBIAS_TARGET = 10'd64;
    localparam logic [9:0] BAND_TARGET  = 10'd128;
    localparam logic [6:0] ACQUIRE_WAIT = 7'd50;
    localparam logic [6:0] CENTRE_WAIT  = 7'd20;

    // 8 and 16 settling cycles at the pins, which the codes reach three cycles late
    localparam logic [7:0] IBIAS_SETTLE = 8'd11;
    localparam logic [7:0] BAND_SETTLE  = 8'd19;

    // Ibias steps: 0 to 4 search bits 4 to 0, 5 counts the other code of the pair, 6 decides,
    // 7 counts an overridden code
    localparam logic [2:0] STEP_CHECK    = 3'd5;
    localparam logic [2:0] STEP_DECIDE   = 3'd6;
    localparam logic [2:0] STEP_OVERRIDE = 3'd7;

    logic [2:0] step;
    logic [4:0] search;
    logic [4:0] trial;
    logic       waiting;
    logic [4:0] pair_low;
    logic [9:0] count_low, count_high;
    logic       check_low;
    logic [6:0] timer;
    logic       centring;
    logic [1:0] band_steps;
    logic       resume_acquire;
    logic       pll_ready;

    // search decisions
    logic       ibias_slow, band_fast;

    assign ibias_slow = measure_count != '0 && measure_count < IBIAS_TARGET;
    assign band_fast  = measure_count >= BAND_TARGET;

    always_comb begin
        case (step)
            3'd0:    trial = 5'b10000;
            3'd1:    trial = search | 5'b01000;
            3'd2:    trial = search | 5'b00100;
            3'd3:    trial = search | 5'b00010;
            default: trial = search | 5'b00001;
        endcase
    end

    // fit test on the pair that straddles the target
    logic [9:0] deviation_low, deviation_high, deviation_best, spread, count_best;
    logic [2:0] step_size;
    logic [3:0] tolerance;
    logic       high_nearer, fits;

    function automatic logic [9:0] distance(input logic [9:0] a, input logic [9:0] b);
        return a >= b ? a - b : b - a;
    endfunction

    always_comb begin
        deviation_low  = distance(count_low, IBIAS_TARGET);
        deviation_high = distance(count_high, IBIAS_TARGET);
        high_nearer    = deviation_high <= deviation_low;
        deviation_best = high_nearer ? deviation_high : deviation_low;
        count_best     = high_nearer ? count_high : count_low;
        spread         = distance(count_high, count_low);
        // A dead neighbour reads zero, so the measured step is capped at four counts (about the
        // step at code 0) to keep it from widening the test.
        step_size      = spread > 10'd4 ? 3'd4 : spread[2:0];
        tolerance      = 4'((step_size + 3'd1) >> 1) + 4'd1;
        fits           = count_best != '0 && deviation_best <= 10'(tolerance);
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= IBIAS_CAL;
            step           <= '0;
            search         <= '0;
            waiting        <= 1'b0;
            pair_low       <= '0;
            count_low      <= '0;
            count_high     <= '0;
            check_low      <= 1'b0;
            timer          <= '0;
            centring       <= 1'b0;
            band_steps     <= '0;
            resume_acquire <= 1'b0;
            pll_ready      <= 1'b0;
            ibias_code     <= 5'd16;
            band_code      <= 4'd0;
            cal_count      <= '0;
            measure_start  <= 1'b0;
            measure_abort  <= 1'b0;
            settle_cycles  <= IBIAS_SETTLE;
            count_cycles   <= 8'd32;
        end else begin
            measure_start <= 1'b0;
            measure_abort <= 1'b0;

            if (restart) begin
                state         <= IBIAS_CAL;
                step          <= ibias_force ? STEP_OVERRIDE : 3'd0;
                search        <= '0;
                waiting       <= 1'b0;
                pll_ready     <= 1'b0;
                measure_abort <= 1'b1;
            end else if (ref_lost && state != REF_WAIT && state != CAL_FAIL) begin
                // any open count is discarded
                state          <= REF_WAIT;
                resume_acquire <= state == ACQUIRE || state == LOCKED;
                waiting        <= 1'b0;
                measure_abort  <= 1'b1;
            end else if (mode != MODE_LOCKED
                         && (state == BAND_SEARCH || state == ACQUIRE || state == LOCKED)) begin
                state         <= STANDBY;
                waiting       <= 1'b0;
                pll_ready     <= 1'b0;
                measure_abort <= 1'b1;
            end else begin
                case (state)
                    IBIAS_CAL:
                        if (step == STEP_DECIDE) begin
                            ibias_code <= high_nearer ? pair_low + 1'b1 : pair_low;
                            if (fits || ibias_force) begin
                                state  <= mode == MODE_LOCKED ? BAND_SEARCH : STANDBY;
                                step   <= '0;
                                search <= '0;
                            end else begin
                                state <= CAL_FAIL;
                            end
                        end else if (!waiting) begin
                            if (step == STEP_OVERRIDE || ibias_force)
                                ibias_code <= ibias_value;
                            else if (step == STEP_CHECK)
                                ibias_code <= check_low ? pair_low : pair_low + 1'b1;
                            else
                                ibias_code <= trial;
                            settle_cycles <= IBIAS_SETTLE;
                            count_cycles  <= 8'd32;
                            measure_start <= 1'b1;
                            waiting       <= 1'b1;
                        end else if (measure_done) begin
                            waiting   <= 1'b0;
                            cal_count <= measure_count > 10'd255 ? 8'd255 : measure_count[7:0];
                            // an override set during the search ends it with this count
                            if (step == STEP_OVERRIDE || ibias_force) begin
                                state  <= mode == MODE_LOCKED ? BAND_SEARCH : STANDBY;
                                step   <= '0;
                                search <= '0;
                            end else if (step == STEP_CHECK) begin
                                if (check_low)
                                    count_low <= measure_count;
                                else
                                    count_high <= measure_count;
                                step <= STEP_DECIDE;
                            end else if (step == 3'd4) begin
                                // Keep the count we already have and measure the other code of
                                // the pair, which is 30 when every code reads slow.
                                if (ibias_slow && trial == 5'd31) begin
                                    pair_low   <= 5'd30;
                                    count_high <= measure_count;
                                    check_low  <= 1'b1;
                                end else if (ibias_slow) begin
                                    pair_low  <= trial;
                                    count_low <= measure_count;
                                    check_low <= 1'b0;
                                end else begin
                                    pair_low   <= trial - 1'b1;
                                    count_high <= measure_count;
                                    check_low  <= 1'b1;
                                end
                                step <= STEP_CHECK;
                            end else begin
                                // a dead code reads zero and is taken as too fast
                                search <= ibias_slow ? trial : search;
                                step   <= step + 1'b1;
                            end
                        end

                    BAND_SEARCH:
                        if (band_force) begin
                            band_code     <= band_value;
                            state         <= ACQUIRE;
                            timer         <= '0;
                            centring      <= 1'b0;
                            band_steps    <= '0;
                            waiting       <= 1'b0;
                            measure_abort <= 1'b1;
                        end else if (!waiting) begin
                            band_code     <= step == 3'd0 ? 4'b1000
                                           : step == 3'd1 ? search[3:0] | 4'b0100
                                           : step == 3'd2 ? search[3:0] | 4'b0010
                                           :                search[3:0] | 4'b0001;
                            settle_cycles <= BAND_SETTLE;
                            count_cycles  <= 8'd64;
                            measure_start <= 1'b1;
                            waiting       <= 1'b1;
                        end else if (measure_done) begin
                            waiting   <= 1'b0;
                            cal_count <= measure_count > 10'd255 ? 8'd255 : measure_count[7:0];
                            // band 0 is the fastest, so a fast count keeps the bit
                            if (step == 3'd3) begin
                                band_code  <= band_fast ? band_code : search[3:0];
                                state      <= ACQUIRE;
                                timer      <= '0;
                                centring   <= 1'b0;
                                band_steps <= '0;
                            end else begin
                                search <= band_fast ? {1'b0, band_code} : search;
                                step   <= step + 1'b1;
                            end
                        end

                    ACQUIRE:
                        if (centring) begin
                            if (timer == CENTRE_WAIT - 1'b1) begin
                                centring <= 1'b0;
                                timer    <= '0;
                            end else begin
                                timer <= timer + 1'b1;
                            end
                        end else if (timer != ACQUIRE_WAIT - 1'b1) begin
                            timer <= timer + 1'b1;
                        end else begin
                            timer <= '0;
                            if (band_force || (!hi && !lo)) begin
                                state     <= LOCKED;
                                pll_ready <= 1'b1;
                            end else if (band_steps == 2'd2 || (hi && band_code == 4'd0)
                                         || (lo && band_code == 4'd15)) begin
                                state     <= CAL_FAIL;
                                pll_ready <= 1'b0;
                            end else begin
                                // vctrl high means the band is too slow
                                band_code  <= hi ? band_code - 1'b1 : band_code + 1'b1;
                                band_steps <= band_steps + 1'b1;
                                centring   <= 1'b1;
                            end
                        end

                    LOCKED:
                        band_steps <= '0;

                    // The divider's free-running table may have moved while the part idled, so
                    // locked mode calibrates Ibias again before the band search.
                    STANDBY:
                        if (mode == MODE_LOCKED) begin
                            state  <= IBIAS_CAL;
                            step   <= ibias_force ? STEP_OVERRIDE : 3'd0;
                            search <= '0;
                        end

                    REF_WAIT:
                        if (!ref_lost) begin
                            if (resume_acquire && mode == MODE_LOCKED) begin
                                state    <= ACQUIRE;
                                timer    <= '0;
                                centring <= 1'b0;
                            end else if (resume_acquire) begin
                                state     <= STANDBY;
                                pll_ready <= 1'b0;
                            end else begin
                                state     <= IBIAS_CAL;
                                step      <= ibias_force ? STEP_OVERRIDE : 3'd0;
                                search    <= '0;
                                pll_ready <= 1'b0;
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

    // block enables
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vco_on     <= 1'b0;
            pump_on    <= 1'b0;
            force_on   <= 1'b0;
            guard_on   <= 1'b0;
            pll_select <= 1'b0;
            ref_select <= 1'b0;
            cal_fail   <= 1'b0;
            lock_run   <= 1'b0;
        end else begin
            vco_on     <= state == BAND_SEARCH || state == ACQUIRE || state == LOCKED
                          || (state == REF_WAIT && resume_acquire);
            pump_on    <= (state == ACQUIRE && !centring) || state == LOCKED;
            force_on   <= state == IBIAS_CAL || state == BAND_SEARCH || state == STANDBY
                          || state == CAL_FAIL || (state == ACQUIRE && centring)
                          || (state == REF_WAIT && !resume_acquire);
            guard_on   <= state == LOCKED;
            // break before make on the gate's own retimed selects
            pll_select <= pll_ready && mode == MODE_LOCKED && !ref_on;
            ref_select <= mode == MODE_BYPASS && !pll_on;
            cal_fail   <= state == CAL_FAIL;
            lock_run   <= state == LOCKED;
        end
    end

endmodule
