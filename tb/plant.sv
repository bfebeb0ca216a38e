// Bench-side stand-in for the analog blocks around trock_ctrl, with settings that can make it misbehave
`timescale 1ps/1fs

module ctrl_plant #(
    parameter int BANDS = 16
) (
    input  logic       reference,
    output logic       clk_half,
    output logic       fb,
    output logic       fb2,
    output logic       hi,
    output logic       lo,
    output logic       pll_on,
    output logic       ref_on,
    input  logic       vco_en,
    input  logic       div_en,
    input  logic       pump_en,
    input  logic       force_mid,
    input  logic [3:0] band,
    input  logic [4:0] ibias,
    input  logic       sel_pll,
    input  logic       sel_ref,
    input  logic       ref_loss
);

    // settings
    real reference_hz = 195e6;
    real free_fb2_hz [0:31];
    real band_hz [0:BANDS-1];
    real gain_hz_per_v = 420e6;
    real fixed_fb2_hz = 0;
    real fb2_start_ps = 0;
    real mid_v = 0.6;
    real hi_v = 0.84;
    real lo_v = 0.36;
    real settle_s = 150e-9;

    real vctrl;

    initial begin
        for (int code = 0; code < 32; code++)
            free_fb2_hz[code] = (0.8e9 + code * 1.5e9 / 31) / 4;
        for (int index = 0; index < BANDS; index++)
            band_hz[index] = 6.56e9 / (1.0 + 0.008 * index);
        vctrl = 0.6;
        hi = 1'b0;
        lo = 1'b0;
        clk_half = 1'b0;
        fb = 1'b0;
        fb2 = 1'b0;
        pll_on = 1'b0;
        ref_on = 1'b0;
    end

    // reference divide-by-2
    always @(posedge reference)
        clk_half <= #60 !clk_half;

    // divider chain
    function automatic real oscillator_hz();
        return band_hz[band] + gain_hz_per_v * (vctrl - mid_v);
    endfunction

    function automatic real fb2_hz();
        if (div_en !== 1'b1)
            return 0;
        if (fixed_fb2_hz > 0)
            return fixed_fb2_hz;
        if (vco_en === 1'b1)
            return oscillator_hz() / 16;
        return free_fb2_hz[ibias];
    endfunction

    always begin
        #1;
        #(fb2_start_ps);
        forever begin
            if (fb2_hz() <= 0)
                #1000;
            else
                #(0.5e12 / fb2_hz()) fb2 = !fb2;
        end
    end

    always @(negedge fb2)
        fb <= !fb;

    // vctrl: forced, pulled toward the lock point, or held
    always begin
        real target;
        #1000;
        if (force_mid === 1'b1) begin
            vctrl = mid_v;
        end else if (pump_en === 1'b1 && vco_en === 1'b1) begin
            target = mid_v + (32 * reference_hz - band_hz[band]) / gain_hz_per_v;
            if (target > 1.15)
                target = 1.15;
            if (target < 0.05)
                target = 0.05;
            vctrl = vctrl + (target - vctrl) * 1e-9 / settle_s;
        end
        hi = vctrl > hi_v;
        lo = vctrl < lo_v;
    end

    // output gate selects, break before make
    always @(negedge fb2)
        pll_on <= sel_pll === 1'b1 && ref_on !== 1'b1;

    always @(negedge reference or posedge ref_loss)
        ref_on <= sel_ref === 1'b1 && pll_on !== 1'b1 && ref_loss !== 1'b1;

endmodule
