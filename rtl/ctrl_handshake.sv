// Multi-bit value between two clocks: a held copy, a toggled request and a toggled acknowledge
module ctrl_handshake #(
    parameter int               WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET = '0
) (
    input  logic             send_clk,
    input  logic             send_rst_n,
    input  logic             send,
    input  logic [WIDTH-1:0] data,
    output logic             sent,
    input  logic             receive_clk,
    input  logic             receive_rst_n,
    output logic [WIDTH-1:0] q
);

    logic [WIDTH-1:0] held;
    logic             request, request_seen, acknowledge, acknowledge_seen;

    // held stays still from the request until its acknowledge is back
    assign sent = send && request == acknowledge_seen;

    always_ff @(posedge send_clk or negedge send_rst_n) begin
        if (!send_rst_n) begin
            held    <= RESET;
            request <= 1'b0;
        end else if (sent) begin
            held    <= data;
            request <= !request;
        end
    end

    ctrl_sync request_sync (.clk(receive_clk), .rst_n(receive_rst_n), .d(request), .q(request_seen));

    always_ff @(posedge receive_clk or negedge receive_rst_n) begin
        if (!receive_rst_n) begin
            q           <= RESET;
            acknowledge <= 1'b0;
        end else if (request_seen != acknowledge) begin
            q           <= held;
            acknowledge <= request_seen;
        end
    end

    ctrl_sync acknowledge_sync (.clk(send_clk), .rst_n(send_rst_n), .d(acknowledge), .q(acknowledge_seen));

endmodule
