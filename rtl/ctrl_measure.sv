// One frequency measurement of fb against clk_half: settle, count, then wait for the result.
// A start runs the settling cycles, holds the window open for the counting cycles, and waits up to
// RESULT_TIMEOUT clk_half cycles for the count to come back with the window's own tag. With no result
// by then, which is what a stopped divider gives, the measurement ends with a count of zero.
module ctrl_measure #(
    parameter int WIDTH = 10,
    parameter int RESULT_TIMEOUT = 16
) (
    input  logic             clk_half,
    input  logic             rst_half_n,
    input  logic             fb,
    input  logic             rst_fb_n,
    input  logic             start,
    input  logic             abort,
    input  logic [7:0]       settle_cycles,
    input  logic [7:0]       count_cycles,
    output logic             done,
    output logic [WIDTH-1:0] count
);

    typedef enum logic [1:0] {IDLE, SETTLE, COUNT, RESULT} phase_t;

    phase_t           phase;
    logic [7:0]       timer;
    logic [7:0]       count_length;
    logic             window;
    logic [1:0]       tag;
    logic [WIDTH-1:0] result;
    logic [1:0]       result_tag;
    logic             result_valid;

    ctrl_counter #(.WIDTH(WIDTH)) counter (
        .clk_half(clk_half), .rst_half_n(rst_half_n), .fb(fb), .rst_fb_n(rst_fb_n),
        .window(window), .tag(tag),
        .result(result), .result_tag(result_tag), .result_valid(result_valid)
    );

    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            phase        <= IDLE;
            timer        <= '0;
            count_length <= '0;
            window       <= 1'b0;
            tag          <= '0;
            done         <= 1'b0;
            count        <= '0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase  <= IDLE;
                window <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase        <= SETTLE;
                            timer        <= settle_cycles;
                            count_length <= count_cycles;
                        end

                    SETTLE:
                        if (timer <= 8'd1) begin
                            phase  <= COUNT;
                            timer  <= count_length;
                            window <= 1'b1;
                            tag    <= tag + 1'b1;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    // the window is high for exactly count_length cycles
                    COUNT:
                        if (timer == 8'd1) begin
                            phase  <= RESULT;
                            timer  <= 8'(RESULT_TIMEOUT);
                            window <= 1'b0;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    RESULT:
                        if (result_valid && result_tag == tag) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            count <= result;
                        end else if (timer == 8'd1) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            count <= '0;
                        end else begin
                            timer <= timer - 1'b1;
                        end

                    default:
                        phase <= IDLE;
                endcase
            end
        end
    end

endmodule
