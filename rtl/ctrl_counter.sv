// Counts fb cycles inside a window opened from clk_half and returns the result by handshake.
// The window level and its tag cross into the fb domain through a synchroniser, the count is taken
// on fb, and a four-phase request and acknowledge carries the held result back to clk_half. A result
// that ends while the previous handshake is still open is dropped, and the clk_half side then times
// out, so a stopped fb can never leave a stale count behind.
module ctrl_counter #(
    parameter int WIDTH = 10
) (
    input  logic             clk_half,
    input  logic             rst_half_n,
    input  logic             fb,
    input  logic             rst_fb_n,
    input  logic             window,
    input  logic [1:0]       tag,
    output logic [WIDTH-1:0] result,
    output logic [1:0]       result_tag,
    output logic             result_valid
);

    // fb domain
    logic             window_fb, window_last;
    logic [1:0]       tag_fb;
    logic             ack_fb;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] held;
    logic [1:0]       held_tag;
    logic             request;

    ctrl_sync #(.WIDTH(3)) window_sync (
        .clk(fb), .rst_n(rst_fb_n), .d({tag, window}), .q({tag_fb, window_fb})
    );

    always_ff @(posedge fb or negedge rst_fb_n) begin
        if (!rst_fb_n) begin
            window_last <= 1'b0;
            count       <= '0;
            held        <= '0;
            held_tag    <= '0;
            request     <= 1'b0;
        end else begin
            window_last <= window_fb;

            if (window_fb && !window_last)
                count <= 1;
            else if (window_fb && count != '1)
                count <= count + 1'b1;

            if (!window_fb && window_last && !request && !ack_fb) begin
                held     <= count;
                held_tag <= tag_fb;
                request  <= 1'b1;
            end else if (request && ack_fb) begin
                request <= 1'b0;
            end
        end
    end

    // clk_half domain
    logic request_half, acknowledge;

    ctrl_sync request_sync (.clk(clk_half), .rst_n(rst_half_n), .d(request), .q(request_half));
    ctrl_sync ack_sync (.clk(fb), .rst_n(rst_fb_n), .d(acknowledge), .q(ack_fb));

    // held is stable for the whole time that request is high
    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            acknowledge  <= 1'b0;
            result       <= '0;
            result_tag   <= '0;
            result_valid <= 1'b0;
        end else begin
            acknowledge  <= request_half;
            result_valid <= request_half && !acknowledge;
            if (request_half && !acknowledge) begin
                result     <= held;
                result_tag <= held_tag;
            end
        end
    end

endmodule
