// Mode pins on fb2, which take over the output selects while the reference is lost
module ctrl_holdover (
    input  logic       fb2,
    input  logic       rst_n,
    input  logic [1:0] mode,
    input  logic       ref_loss,
    output logic       pll_block,
    output logic       ref_block
);

    localparam logic [1:0] MODE_LOCKED = 2'b01;
    localparam logic [1:0] MODE_BYPASS = 2'b10;

    logic [1:0] mode_seen;

    ctrl_sync #(.WIDTH(2)) mode_sync (.clk(fb2), .rst_n(rst_n), .d(mode), .q(mode_seen));

    // clk_half is stopped here, so only fb2 can still take a select away
    always_ff @(posedge fb2 or negedge rst_n) begin
        if (!rst_n) begin
            pll_block <= 1'b0;
            ref_block <= 1'b0;
        end else begin
            pll_block <= ref_loss && mode_seen != MODE_LOCKED;
            ref_block <= ref_loss && mode_seen != MODE_BYPASS;
        end
    end

endmodule
