// Lock detector: back-to-back fb counts over the LOCKCFG window, four good windows set lock
module ctrl_lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [3:0] window_length,
    input  logic [3:0] tolerance,
    input  logic       measure_done,
    input  logic [9:0] measure_count,
    output logic       measure_start,
    output logic [7:0] count_cycles,
    output logic       lock
);

    logic [3:0]  length;
    logic [10:0] expected;
    logic [10:0] deviation;
    logic        waiting;
    logic [1:0]  good;

    // window_length counts 16 clk_half cycles, which is 32 fb cycles in lock
    assign length       = window_length == '0 ? 4'd1 : window_length;
    assign count_cycles = {length, 4'd0};
    assign expected     = {2'b0, length, 5'd0};
    assign deviation    = {1'b0, measure_count} >= expected ? {1'b0, measure_count} - expected
                                                            : expected - {1'b0, measure_count};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measure_start <= 1'b0;
            waiting       <= 1'b0;
            good          <= '0;
            lock          <= 1'b0;
        end else begin
            measure_start <= 1'b0;

            if (!enable) begin
                waiting <= 1'b0;
                good    <= '0;
                lock    <= 1'b0;
            end else if (!waiting) begin
                measure_start <= 1'b1;
                waiting       <= 1'b1;
            end else if (measure_done) begin
                waiting <= 1'b0;
                if (deviation <= 11'(tolerance)) begin
                    if (good == 2'd3)
                        lock <= 1'b1;
                    else
                        good <= good + 1'b1;
                end else begin
                    good <= '0;
                    lock <= 1'b0;
                end
            end
        end
    end

endmodule
