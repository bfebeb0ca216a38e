// Register block on clk_half
module ctrl_regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic [4:0] ibias_in_use,
    input  logic [3:0] band_in_use,
    input  logic       lock,
    input  logic       ref_loss,
    input  logic       cal_fail,
    input  logic [2:0] state,
    input  logic [7:0] cal_count,
    output logic       restart,
    output logic       ibias_force,
    output logic [4:0] ibias_value,
    output logic       band_force,
    output logic [3:0] band_value,
    output logic       lock_enable,
    output logic [3:0] lock_window,
    output logic [3:0] lock_tolerance
);

    localparam logic [3:0] ADDR_CTRL     = 4'h0;
    localparam logic [3:0] ADDR_IBIAS    = 4'h1;
    localparam logic [3:0] ADDR_BAND     = 4'h2;
    localparam logic [3:0] ADDR_STATUS   = 4'h3;
    localparam logic [3:0] ADDR_LOCKCFG  = 4'h4;
    localparam logic [3:0] ADDR_CALCOUNT = 4'h5;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart        <= 1'b0;
            ibias_force    <= 1'b0;
            band_force     <= 1'b0;
            lock_enable    <= 1'b1;
            ibias_value    <= 5'd16;
            band_value     <= 4'd0;
            lock_window    <= 4'd4;
            lock_tolerance <= 4'd1;
        end else begin
            restart <= we && addr == ADDR_CTRL && wdata[0];
            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        ibias_force <= wdata[1];
                        band_force  <= wdata[2];
                        lock_enable <= wdata[3];
                    end
                    ADDR_IBIAS:   ibias_value <= wdata[4:0];
                    ADDR_BAND:    band_value  <= wdata[3:0];
                    ADDR_LOCKCFG: {lock_window, lock_tolerance} <= wdata;
                    default: ;
                endcase
            end
        end
    end

    always_comb begin
        case (addr)
            ADDR_CTRL:     rdata = {4'b0, lock_enable, band_force, ibias_force, 1'b0};
            ADDR_IBIAS:    rdata = {3'b0, ibias_in_use};
            ADDR_BAND:     rdata = {4'b0, band_in_use};
            ADDR_STATUS:   rdata = {lock, ref_loss, cal_fail, 2'b0, state};
            ADDR_LOCKCFG:  rdata = {lock_window, lock_tolerance};
            ADDR_CALCOUNT: rdata = cal_count;
            default:       rdata = 8'h00;
        endcase
    end

endmodule
