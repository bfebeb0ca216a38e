// Register block on reg_clk, the integrator's bus clock, so that every access completes while the
// reference and clk_half are stopped. After each write the writable fields cross into clk_half as one
// held word with a toggled request, and the restart bit rides in that word as a toggle. The status
// word crosses back the same way in a loop that runs whenever clk_half does, and ref_loss comes
// through a synchroniser of its own, because it must read high while clk_half is stopped.
module ctrl_regs (
    input  logic       reg_clk,
    input  logic       rst_reg_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic       clk_half,
    input  logic       rst_half_n,
    input  logic [4:0] ibias_in_use,
    input  logic [3:0] band_in_use,
    input  logic       lock,
    input  logic       ref_lost,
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

    // restart toggle, ibias force and value, band force and value, lock enable, window, tolerance
    localparam int          SETTINGS_WIDTH = 21;
    localparam logic [20:0] SETTINGS_RESET = {1'b0, 1'b0, 5'd16, 1'b0, 4'd0, 1'b1, 4'd4, 4'd1};

    // lock, cal_fail, state, ibias, band, cal_count
    localparam int          STATUS_WIDTH = 22;
    localparam logic [21:0] STATUS_RESET = {1'b0, 1'b0, 3'd0, 5'd16, 4'd0, 8'd0};

    // registers on reg_clk
    logic       ibias_force_reg, band_force_reg, lock_enable_reg;
    logic [4:0] ibias_value_reg;
    logic [3:0] band_value_reg;
    logic [3:0] lock_window_reg, lock_tolerance_reg;
    logic       written, restart_wanted, restart_toggle, settings_sent;

    always_ff @(posedge reg_clk or negedge rst_reg_n) begin
        if (!rst_reg_n) begin
            ibias_force_reg    <= 1'b0;
            band_force_reg     <= 1'b0;
            lock_enable_reg    <= 1'b1;
            ibias_value_reg    <= 5'd16;
            band_value_reg     <= 4'd0;
            lock_window_reg    <= 4'd4;
            lock_tolerance_reg <= 4'd1;
            written            <= 1'b0;
            restart_wanted     <= 1'b0;
            restart_toggle     <= 1'b0;
        end else begin
            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        ibias_force_reg <= wdata[1];
                        band_force_reg  <= wdata[2];
                        lock_enable_reg <= wdata[3];
                    end
                    ADDR_IBIAS:   ibias_value_reg <= wdata[4:0];
                    ADDR_BAND:    band_value_reg  <= wdata[3:0];
                    ADDR_LOCKCFG: {lock_window_reg, lock_tolerance_reg} <= wdata;
                    default: ;
                endcase
            end

            // Writes that come while a transfer is under way wait for it and then go as one, so two
            // restarts may merge but never cancel.
            written        <= we || (written && !settings_sent);
            restart_wanted <= (we && addr == ADDR_CTRL && wdata[0]) || (restart_wanted && !settings_sent);
            if (settings_sent && restart_wanted)
                restart_toggle <= !restart_toggle;
        end
    end

    // settings into clk_half
    logic [SETTINGS_WIDTH-1:0] settings_half;
    logic                      restart_seen, restart_last;

    ctrl_handshake #(.WIDTH(SETTINGS_WIDTH), .RESET(SETTINGS_RESET)) settings_crossing (
        .send_clk(reg_clk), .send_rst_n(rst_reg_n), .send(written),
        .data({restart_toggle ^ restart_wanted, ibias_force_reg, ibias_value_reg, band_force_reg,
               band_value_reg, lock_enable_reg, lock_window_reg, lock_tolerance_reg}),
        .sent(settings_sent),
        .receive_clk(clk_half), .receive_rst_n(rst_half_n), .q(settings_half)
    );

    assign {restart_seen, ibias_force, ibias_value, band_force, band_value, lock_enable, lock_window,
            lock_tolerance} = settings_half;

    always_ff @(posedge clk_half or negedge rst_half_n) begin
        if (!rst_half_n) begin
            restart      <= 1'b0;
            restart_last <= 1'b0;
        end else begin
            restart      <= restart_seen != restart_last;
            restart_last <= restart_seen;
        end
    end

    // status into reg_clk
    logic [STATUS_WIDTH-1:0] status_reg;
    logic                    lock_reg, cal_fail_reg, ref_good_reg;
    logic [2:0]              state_reg;
    logic [4:0]              ibias_reg;
    logic [3:0]              band_reg;
    logic [7:0]              cal_count_reg;

    ctrl_handshake #(.WIDTH(STATUS_WIDTH), .RESET(STATUS_RESET)) status_crossing (
        .send_clk(clk_half), .send_rst_n(rst_half_n), .send(1'b1),
        .data({lock, cal_fail, state, ibias_in_use, band_in_use, cal_count}), .sent(),
        .receive_clk(reg_clk), .receive_rst_n(rst_reg_n), .q(status_reg)
    );

    assign {lock_reg, cal_fail_reg, state_reg, ibias_reg, band_reg, cal_count_reg} = status_reg;

    // ref_lost rises at once with ref_loss, even with clk_half stopped
    ctrl_sync ref_sync (.clk(reg_clk), .rst_n(rst_reg_n), .d(!ref_lost), .q(ref_good_reg));

    always_comb begin
        case (addr)
            ADDR_CTRL:     rdata = {4'b0, lock_enable_reg, band_force_reg, ibias_force_reg, 1'b0};
            ADDR_IBIAS:    rdata = {3'b0, ibias_reg};
            ADDR_BAND:     rdata = {4'b0, band_reg};
            ADDR_STATUS:   rdata = {lock_reg && ref_good_reg, !ref_good_reg, cal_fail_reg, 2'b0, state_reg};
            ADDR_LOCKCFG:  rdata = {lock_window_reg, lock_tolerance_reg};
            ADDR_CALCOUNT: rdata = cal_count_reg;
            default:       rdata = 8'h00;
        endcase
    end

endmodule
