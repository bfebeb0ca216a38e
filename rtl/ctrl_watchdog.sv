// Reference watchdog on fb2, which runs whenever the prescaler does.
// Both edges of clk_half are seen through a synchroniser, each detected edge being one reference
// period, and a gap between edges may be one cycle longer than the rounded-up mean over eight periods.
// The limit therefore follows whatever Ibias code or band is in use, and while rate_hold marks a code
// change it stays at its widest until a quick two-period measurement. The flag clears after 16 good
// periods in a row.
module ctrl_watchdog (
    input  logic fb2,
    input  logic rst_n,
    input  logic clk_half,
    input  logic rate_hold,
    output logic ref_loss
);

    // The limit is kept as the last quiet count allowed (limit - 1), 2 to 6. The top covers fb2 up to
    // 1.1 GHz against a 191 MHz reference, and the floor allows for the aliased gaps of 1 and 2 when
    // fb2 runs below twice the clk_half rate.
    localparam logic [3:0] QUIET_MIN = 4'd2;
    localparam logic [3:0] QUIET_MAX = 4'd6;

    logic       half_seen, half_last, hold_seen;
    logic       edge_seen, edge_late, starved;
    logic [3:0] quiet, quiet_next, quiet_limit;
    logic       quiet_over;
    logic [6:0] span, span_end;
    logic [2:0] periods, periods_next;
    logic [1:0] warm, warm_next;
    logic       quick, quick_next, quick_end;
    logic       closing, closing_next;
    logic       restart, measured, measured_next, averaged, limited;
    logic       span_carry, span_full;
    logic [3:0] mean_base;
    logic       mean_round;
    logic [4:0] mean_gap;
    logic [3:0] good;

    ctrl_sync #(.WIDTH(2)) input_sync (
        .clk(fb2), .rst_n(rst_n), .d({rate_hold, clk_half}), .q({hold_seen, half_seen})
    );

    assign edge_seen = half_seen != half_last;
    assign starved   = !edge_seen && quiet_over;

    // cycles since the last edge, with the comparison against the limit a cycle ahead
    assign quiet_next = edge_seen ? 4'd0 : quiet == '1 ? quiet : quiet + 1'b1;

    // Rate of fb2 against the reference. The measurement runs a cycle behind the edge and restart is
    // decided a cycle ahead, so that no wide decision hangs on the synchroniser's output at 640 MHz.
    // The first edge after a reset or a hold may be a stale sample, so a measurement starts on the
    // second. A gap during an outage only saturates span, so a limit that came out too small is
    // measured again while the flag is up instead of holding it there.
    always_comb begin
        warm_next     = warm;
        quick_next    = quick;
        periods_next  = periods;
        closing_next  = closing;
        measured_next = 1'b0;
        if (hold_seen) begin
            warm_next    = '0;
            quick_next   = 1'b1;
            periods_next = '0;
            closing_next = 1'b0;
        end else if (restart) begin
            if (closing) begin
                measured_next = 1'b1;
                quick_next    = 1'b0;
            end else begin
                warm_next = warm + 1'b1;
            end
            periods_next = '0;
            closing_next = 1'b0;
        end else begin
            if (edge_late)
                periods_next = periods + 1'b1;
            closing_next = warm == 2'd2 && (edge_late ? periods == 3'd6 || (quick && periods == 3'd0)
                                                      : periods == 3'd7 || (quick && periods == 3'd1));
        end
    end

    always_ff @(posedge fb2 or negedge rst_n) begin
        if (!rst_n) begin
            half_last   <= 1'b0;
            edge_late   <= 1'b0;
            quiet       <= '0;
            quiet_over  <= 1'b0;
            quiet_limit <= QUIET_MAX;
            warm        <= '0;
            quick       <= 1'b1;
            periods     <= '0;
            closing     <= 1'b0;
            restart     <= 1'b0;
            measured    <= 1'b0;
            span        <= '0;
            span_carry  <= 1'b0;
            span_full   <= 1'b0;
            span_end    <= '0;
            quick_end   <= 1'b0;
            averaged    <= 1'b0;
            limited     <= 1'b0;
            mean_base   <= '0;
            mean_round  <= 1'b0;
            mean_gap    <= '0;
            good        <= '0;
            ref_loss    <= 1'b0;
        end else begin
            half_last  <= half_seen;
            edge_late  <= edge_seen;
            quiet      <= quiet_next;
            quiet_over <= quiet_next >= quiet_limit;

            warm     <= warm_next;
            quick    <= quick_next;
            periods  <= periods_next;
            closing  <= closing_next;
            measured <= measured_next;
            restart  <= edge_seen && (warm_next != 2'd2 || closing_next);

            // span counts in eights, with its carry and its stop decided a cycle ahead, and stops
            // near 120
            if (hold_seen) begin
                span       <= '0;
                span_carry <= 1'b0;
                span_full  <= 1'b0;
            end else if (restart) begin
                span       <= 7'd1;
                span_carry <= 1'b0;
                span_full  <= 1'b0;
            end else if (!span_full) begin
                span[2:0]  <= span[2:0] + 1'b1;
                span_carry <= span[2:0] == 3'd6;
                if (span_carry) begin
                    span[6:3] <= span[6:3] + 1'b1;
                    span_full <= span[6:3] == 4'he;
                end
            end
            if (edge_late)
                span_end <= span;
            quick_end <= quick;

            // rounded-up mean gap, then the limit, over three stages
            averaged <= measured;
            limited  <= averaged;
            if (measured) begin
                mean_base  <= quick_end ? span_end[4:1] : span_end[6:3];
                mean_round <= quick_end ? span_end[0] : span_end[2:0] != 3'd0;
            end
            if (averaged)
                mean_gap <= {1'b0, mean_base} + 5'(mean_round);

            if (hold_seen)
                quiet_limit <= QUIET_MAX;
            else if (limited)
                quiet_limit <= mean_gap > 5'(QUIET_MAX) ? QUIET_MAX
                             : mean_gap < 5'(QUIET_MIN) ? QUIET_MIN : mean_gap[3:0];

            // flag and its release
            if (starved) begin
                ref_loss <= 1'b1;
                good     <= '0;
            end else if (ref_loss && edge_seen) begin
                if (good == 4'd15) begin
                    ref_loss <= 1'b0;
                    good     <= '0;
                end else begin
                    good <= good + 1'b1;
                end
            end
        end
    end

endmodule
