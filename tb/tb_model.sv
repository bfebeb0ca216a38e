// Logic bench around the real-number model of the whole IP
`timescale 1ps/1fs

module tb_model;

`define CTRL dut.control
`define EXTRA_OUTPUTS {reg_rdata, out_p, out_n, lock, ref_loss, cal_fail}
`define LOSS_TRIALS 2

    logic [7:0] reg_rdata;
    logic       out_p, out_n, lock, ref_loss, cal_fail;

`include "scenarios.svh"

    trock dut (
        .ref_in(reference), .rst_n(rst_n), .mode(mode), .reg_clk(reg_clk), .reg_we(reg_we),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .out_p(out_p), .out_n(out_n),
        .lock(lock), .ref_loss(ref_loss), .cal_fail(cal_fail)
    );

    // the divider rates come from the parameter file
    task automatic set_code_rates();
    endtask

    initial begin
        bit known;
        real limit_us;
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "plusarg +case is missing");
        if (!$value$plusargs("limit_us=%f", limit_us))
            limit_us = 60;
        fork
            begin
                #(limit_us * 1e6);
                fail("simulated time limit reached");
                finish_case();
            end
        join_none

        run_shared_case(case_name, known);
        if (!known)
            $fatal(1, "unknown case %s", case_name);
        if (dut.violations != 0)
            fail($sformatf("%0d rule violations in the model", dut.violations));
        finish_case();
    end

endmodule
