// Stimulus, monitors and cases shared by both testbenches, which name the trock_ctrl instance in CTRL

localparam logic [1:0] MODE_DISABLED = 2'b00;
localparam logic [1:0] MODE_LOCKED   = 2'b01;
localparam logic [1:0] MODE_BYPASS   = 2'b10;

localparam logic [2:0] S_IBIAS_CAL   = 3'd0;
localparam logic [2:0] S_BAND_SEARCH = 3'd1;
localparam logic [2:0] S_ACQUIRE     = 3'd2;
localparam logic [2:0] S_LOCKED      = 3'd3;
localparam logic [2:0] S_CAL_FAIL    = 3'd4;
localparam logic [2:0] S_STANDBY     = 3'd5;
localparam logic [2:0] S_REF_WAIT    = 3'd6;

localparam logic [3:0] ADDR_CTRL     = 4'h0;
localparam logic [3:0] ADDR_IBIAS    = 4'h1;
localparam logic [3:0] ADDR_BAND     = 4'h2;
localparam logic [3:0] ADDR_STATUS   = 4'h3;
localparam logic [3:0] ADDR_LOCKCFG  = 4'h4;
localparam logic [3:0] ADDR_CALCOUNT = 4'h5;
localparam logic [3:0] ADDR_UNUSED   = 4'h7;

localparam int BANDS = 16;

string case_name;
int    problems = 0;
int    breaches = 0;
bit    checking = 1'b0;

// reference
real  reference_hz = 195e6;
bit   reference_running = 1'b0;
logic reference = 1'b0;
real  last_rise_ps = 0;

always begin
    if (reference_running) begin
        #(0.5e12 / reference_hz);
        if (reference_running)
            reference = !reference;
    end else begin
        @(reference_running);
    end
end

always @(posedge reference)
    last_rise_ps = $realtime;

// bus clock, unrelated to the reference
real  reg_clk_hz = 50e6;
logic reg_clk = 1'b0;

always #(0.5e12 / reg_clk_hz) reg_clk = !reg_clk;

// register port and pins
logic       rst_n = 1'b1;
logic [1:0] mode = MODE_LOCKED;
logic       reg_we = 1'b0;
logic [3:0] reg_addr = 4'h0;
logic [7:0] reg_wdata = 8'h00;

// The register block leaves reset on the second reg_clk edge after rst_n rises.
task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    while (`CTRL.rst_reg_n !== 1'b1)
        @(posedge reg_clk);
    @(negedge reg_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_we    = 1'b1;
    @(negedge reg_clk);
    reg_we = 1'b0;
endtask

// read data is taken 1 ps before the rising edge, where a bus flop would take it
task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(negedge reg_clk);
    reg_addr = address;
    #(0.5e12 / reg_clk_hz - 1);
    data = reg_rdata;
endtask

task automatic expect_register(input logic [3:0] address, input logic [7:0] want, input string label);
    logic [7:0] data;
    read_register(address, data);
    if (data !== want)
        fail($sformatf("%s reads %h, not %h", label, data, want));
endtask

// long enough for a write to reach the pins and for STATUS to follow them back
task automatic wait_crossings();
    repeat (10) @(posedge `CTRL.clk_half);
    repeat (10) @(posedge reg_clk);
endtask

function automatic real now_ns();
    return $realtime / 1000.0;
endfunction

task automatic fail(input string reason);
    problems++;
    $display("problem %s at %0.1f ns", reason, now_ns());
endtask

// Waits until the sequencer is in the state, or gives up after the time (ns) and reports it.
task automatic wait_state(input logic [2:0] target, input real limit_ns, output bit reached);
    real deadline = now_ns() + limit_ns;
    reached = 1'b0;
    while (now_ns() < deadline) begin
        if (`CTRL.state === target) begin
            reached = 1'b1;
            return;
        end
        #1000;
    end
endtask

task automatic wait_lock(input real limit_ns, output real lock_ns);
    real deadline = now_ns() + limit_ns;
    lock_ns = -1;
    while (now_ns() < deadline) begin
        if (`CTRL.lock === 1'b1) begin
            lock_ns = now_ns();
            return;
        end
        if (`CTRL.cal_fail === 1'b1)
            return;
        #1000;
    end
endtask

// monitors
// Every output of trock_ctrl must be known at every clk_half edge from the moment reset is applied.
// The check reduces the outputs with XOR, because Icarus misreads $isunknown of a concatenation.
wire [26:0] ctrl_outputs = {`CTRL.reg_rdata, `CTRL.vco_en, `CTRL.div_en, `CTRL.pump_en, `CTRL.guard,
                            `CTRL.\force , `CTRL.band, `CTRL.ibias, `CTRL.sel_pll, `CTRL.sel_ref,
                            `CTRL.lock, `CTRL.ref_loss, `CTRL.cal_fail};

int edges_checked = 0;

always @(`CTRL.clk_half)
    if (checking) begin
        edges_checked++;
        if ((^ctrl_outputs) === 1'bx || (^`EXTRA_OUTPUTS) === 1'bx) begin
            breaches++;
            if (breaches < 5)
                $display("breach unknown or floating output at %0.1f ns: %b", now_ns(), ctrl_outputs);
        end
    end

// the checks wait 1 ps for the logic's own gating to settle
always @(`CTRL.sel_pll or `CTRL.sel_ref or `CTRL.pll_on or `CTRL.ref_on) begin
    #1;
    if (checking && ((`CTRL.sel_pll === 1'b1 && `CTRL.sel_ref === 1'b1)
                     || (`CTRL.pll_on === 1'b1 && `CTRL.ref_on === 1'b1))) begin
        breaches++;
        $display("breach both output branches selected at %0.1f ns", now_ns());
    end
end

always @(`CTRL.pump_en or `CTRL.ref_loss or `CTRL.\force ) begin
    #1;
    if (checking && `CTRL.pump_en === 1'b1 && (`CTRL.ref_loss === 1'b1 || `CTRL.\force === 1'b1)) begin
        breaches++;
        $display("breach pump enabled with ref_loss or force at %0.1f ns", now_ns());
    end
end

always @(`CTRL.band)
    if (checking && `CTRL.ref_loss === 1'b1) begin
        breaches++;
        $display("breach band changed during ref_loss at %0.1f ns", now_ns());
    end

always @(`CTRL.state)
    $display("state %s at %0.1f ns", `CTRL.state_name(), now_ns());

// common start
task automatic power_up(input real hz, input logic [1:0] start_mode, input real phase);
    reference_hz = hz;
    mode = start_mode;
    // reset is applied after time 0, so that every flop sees its edge even with no clock running
    #1000;
    rst_n = 1'b0;
    #1000;
    checking = 1'b1;
    #(phase * 1e12 / hz);
    reference_running = 1'b1;
    #200000;
    rst_n = 1'b1;
endtask

// Frequency of fb against the reference over a number of reference periods, in ppm.
task automatic fb_error_ppm(input int periods, output real error_ppm);
    real start_ps;
    int edges = 0;
    @(posedge `CTRL.fb);
    start_ps = $realtime;
    while ($realtime - start_ps < periods * 1e12 / reference_hz) begin
        @(posedge `CTRL.fb);
        edges++;
    end
    error_ppm = ((edges / (($realtime - start_ps) * 1e-12)) / reference_hz - 1) * 1e6;
endtask

// cases

task automatic case_cold_start(input real hz, input real phase);
    real release_ns, lock_ns, error_ppm;
    power_up(hz, MODE_LOCKED, phase);
    release_ns = now_ns();
    wait_lock(16000, lock_ns);
    if (lock_ns < 0) begin
        fail($sformatf("no lock flag, cal_fail %b, state %s", `CTRL.cal_fail, `CTRL.state_name()));
        return;
    end
    $display("lock flag %0.2f us after reset release, ibias %0d, band %0d", (lock_ns - release_ns) / 1000,
             `CTRL.ibias, `CTRL.band);
    fb_error_ppm(128, error_ppm);
    $display("fb error %0.1f ppm over 128 periods", error_ppm);
    if (error_ppm > 100 || error_ppm < -100)
        fail("fb not within 100 ppm of the reference with lock up");
endtask

// Stops the reference in a state or mode, checks the flag and the frozen blocks, and restores it.
task automatic case_loss(input logic [1:0] loss_mode, input logic [2:0] loss_state, input bit half_level,
                         input bit stop_high, input real hz);
    real lock_ns, flag_ns, periods, stop_ps;
    bit reached;
    logic [3:0] band_before;
    logic [2:0] resumed;

    power_up(hz, loss_mode, 0.3);
    wait_state(loss_state, 16000, reached);
    if (!reached) begin
        fail($sformatf("state %0d never reached", loss_state));
        return;
    end
    #300000;
    if (`CTRL.state !== loss_state) begin
        fail("state left before the stop");
        return;
    end
    while (`CTRL.clk_half !== half_level)
        @(`CTRL.clk_half);
    if (stop_high)
        @(posedge reference);
    else
        @(negedge reference);
    reference_running = 1'b0;
    stop_ps = last_rise_ps;
    $display("reference stopped in %s, clk_half %b, held %s", `CTRL.state_name(), half_level,
             stop_high ? "high" : "low");
    band_before = `CTRL.band;

    flag_ns = -1;
    while ($realtime - stop_ps < 20 * 1e12 / hz) begin
        #100;
        if (`CTRL.ref_loss === 1'b1) begin
            flag_ns = now_ns();
            break;
        end
    end
    if (flag_ns < 0) begin
        fail("ref_loss never rose");
        return;
    end
    periods = (flag_ns * 1000 - stop_ps) * hz * 1e-12;
    $display("ref_loss after %0.2f reference periods", periods);
    if (periods > 8)
        fail("ref_loss later than 8 reference periods");

    #1;
    if (`CTRL.pump_en !== 1'b0 || `CTRL.lock !== 1'b0)
        fail("pump or lock still on with ref_loss");
    #1000000;
    if (`CTRL.band !== band_before)
        fail("band moved during the outage");

    reference_running = 1'b1;
    flag_ns = now_ns();
    while (`CTRL.ref_loss === 1'b1 && now_ns() - flag_ns < 2000)
        #1000;
    if (`CTRL.ref_loss === 1'b1) begin
        fail("ref_loss never cleared");
        return;
    end
    $display("ref_loss cleared %0.1f ns after the restart", now_ns() - flag_ns);

    // where the sequence picks up
    while (`CTRL.state === S_REF_WAIT)
        #1000;
    resumed = `CTRL.state;
    if (loss_mode == MODE_LOCKED) begin
        if (resumed !== (loss_state == S_ACQUIRE || loss_state == S_LOCKED ? S_ACQUIRE : S_IBIAS_CAL))
            fail($sformatf("resumed in %s", `CTRL.state_name()));
        wait_lock(16000, lock_ns);
        if (lock_ns < 0)
            fail("no lock after the reference returned");
    end else begin
        wait_state(S_STANDBY, 8000, reached);
        if (!reached)
            fail("no return to STANDBY");
        #1000000;
        if ((loss_mode == MODE_BYPASS) != (`CTRL.sel_ref === 1'b1) || `CTRL.sel_pll !== 1'b0)
            fail("wrong output select after the outage");
    end
endtask

task automatic wait_selects(input bit want_pll, input bit want_ref, input real limit_ns, input string label);
    real deadline = now_ns() + limit_ns;
    while (now_ns() < deadline && !(`CTRL.pll_on === want_pll && `CTRL.ref_on === want_ref
                                    && `CTRL.sel_pll === want_pll && `CTRL.sel_ref === want_ref))
        #1000;
    if (!(`CTRL.pll_on === want_pll && `CTRL.ref_on === want_ref))
        fail($sformatf("%s: gate selects pll %b ref %b", label, `CTRL.pll_on, `CTRL.ref_on));
    else
        $display("%s: selects settled", label);
endtask

// Every one of the six mode changes, with the gate's branches checked by the monitors.
task automatic case_mode_changes();
    power_up(195e6, MODE_DISABLED, 0.5);
    #4000000;
    wait_selects(0, 0, 1000, "00");
    mode = MODE_LOCKED;
    wait_selects(1, 0, 12000, "00 to 01");
    mode = MODE_BYPASS;
    wait_selects(0, 1, 2000, "01 to 10");
    if (`CTRL.vco_en !== 1'b0)
        fail("oscillator still on in bypass");
    mode = MODE_DISABLED;
    wait_selects(0, 0, 2000, "10 to 00");
    mode = MODE_BYPASS;
    wait_selects(0, 1, 2000, "00 to 10");
    mode = MODE_LOCKED;
    wait_selects(1, 0, 12000, "10 to 01");
    mode = MODE_DISABLED;
    wait_selects(0, 0, 2000, "01 to 00");
    #1000000;
    if (`CTRL.vco_en !== 1'b0 || `CTRL.state !== S_STANDBY)
        fail("oscillator on or sequencer busy in disabled mode");
endtask

// A reset pulse in the middle of a step puts every request off and the sequence starts again.
task automatic case_reset_in(input logic [2:0] target);
    real lock_ns;
    bit reached;
    power_up(195e6, MODE_LOCKED, 0.7);
    wait_state(target, 16000, reached);
    if (!reached) begin
        fail("state never reached");
        return;
    end
    #200000;
    rst_n = 1'b0;
    #30000;
    if (`CTRL.pump_en !== 1'b0 || `CTRL.\force !== 1'b0 || `CTRL.guard !== 1'b0 || `CTRL.sel_pll !== 1'b0
        || `CTRL.sel_ref !== 1'b0 || `CTRL.lock !== 1'b0 || `CTRL.cal_fail !== 1'b0
        || `CTRL.ibias !== 5'd16 || `CTRL.div_en !== 1'b1 || `CTRL.vco_en !== `CTRL.pll_on)
        fail("outputs not at their reset values");
    #30000;
    rst_n = 1'b1;
    wait_lock(16000, lock_ns);
    if (lock_ns < 0)
        fail("no lock after the reset");
endtask

// Reset with every input driven, then no unknown output at any clk_half edge.
task automatic case_reset_unknowns();
    power_up(191e6, MODE_LOCKED, 0.1);
    #3000000;
    $display("%0d clk_half edges checked", edges_checked);
    if (edges_checked < 500)
        fail("too few clk_half edges");
endtask

// L8: loss flagged within 8 periods at 199 MHz with the code forced, from both clk_half phases and
// both reference levels
task automatic case_loss_code(input int code, input int trials);
    real worst = 0, periods, stop_ps, flag_ps;
    bit reached;
    set_code_rates();
    power_up(199e6, MODE_DISABLED, 0.9);
    write_register(ADDR_IBIAS, 8'(code));
    write_register(ADDR_CTRL, 8'h0a);
    wait_state(S_STANDBY, 6000, reached);
    for (int trial = 0; trial < trials; trial++) begin
        #1000000;
        while (`CTRL.clk_half !== trial[0])
            @(`CTRL.clk_half);
        if (trial[1])
            @(posedge reference);
        else
            @(negedge reference);
        #(trial * 400);
        reference_running = 1'b0;
        stop_ps = last_rise_ps;
        fork : watch
            @(posedge `CTRL.ref_loss);
            #(20e12 / reference_hz);
        join_any
        disable watch;
        if (`CTRL.ref_loss !== 1'b1) begin
            fail("ref_loss never rose");
            return;
        end
        flag_ps = $realtime;
        periods = (flag_ps - stop_ps) * reference_hz * 1e-12;
        $display("code %0d: ref_loss after %0.2f periods", code, periods);
        if (periods > worst)
            worst = periods;
        #500000;
        reference_running = 1'b1;
        #2000000;
        if (`CTRL.ref_loss !== 1'b0)
            fail("ref_loss never cleared");
        wait_state(S_STANDBY, 6000, reached);
    end
    $display("worst %0.2f periods", worst);
    if (worst > 8)
        fail("ref_loss later than 8 periods");
endtask

// With clk_half stopped, a mode change must still take the output away through fb2.
task automatic case_loss_mode_change(input logic [1:0] new_mode);
    real lock_ns;
    bit reached;
    power_up(195e6, MODE_LOCKED, 0.2);
    wait_lock(16000, lock_ns);
    if (lock_ns < 0) begin
        fail("no lock before the outage");
        return;
    end
    @(posedge reference);
    reference_running = 1'b0;
    @(posedge `CTRL.ref_loss);
    #20000;
    mode = new_mode;
    #100000;
    if (`CTRL.sel_pll !== 1'b0 || `CTRL.pll_on !== 1'b0 || `CTRL.sel_ref !== 1'b0)
        fail("output still selected during the outage");
    else
        $display("output off %0.1f ns into the outage", now_ns() - lock_ns);
    reference_running = 1'b1;
    wait_state(S_STANDBY, 4000, reached);
    if (!reached)
        fail("no STANDBY after the outage");
    wait_selects(0, new_mode == MODE_BYPASS, 2000, "after the outage");
endtask

// restart pulses that reach the sequencer
int restarts_seen = 0;

always @(posedge `CTRL.clk_half)
    if (`CTRL.restart === 1'b1)
        restarts_seen++;

task automatic wait_flag(input logic level, input real limit_ns, output bit reached);
    real deadline = now_ns() + limit_ns;
    while (`CTRL.ref_loss !== level && now_ns() < deadline)
        #100;
    reached = `CTRL.ref_loss === level;
endtask

// Writes and reads on reg_clk alone with the reference stopped. The writes read back at once, stay
// away from the sequencer while clk_half is stopped, and reach the pins once the reference is back.
task automatic case_registers_loss(input real bus_hz);
    logic [4:0] ibias_before;
    bit reached;
    reg_clk_hz = bus_hz;
    power_up(195e6, MODE_DISABLED, 0.5);
    wait_state(S_STANDBY, 6000, reached);
    if (!reached) begin
        fail("no STANDBY");
        return;
    end
    wait_crossings();
    ibias_before = `CTRL.ibias;
    expect_register(ADDR_STATUS, {5'b00000, S_STANDBY}, "STATUS running");
    expect_register(ADDR_IBIAS, {3'b000, ibias_before}, "IBIAS running");
    expect_register(ADDR_CALCOUNT, `CTRL.cal_count, "CALCOUNT running");

    @(posedge reference);
    reference_running = 1'b0;
    wait_flag(1'b1, 200, reached);
    if (!reached) begin
        fail("ref_loss never rose");
        return;
    end
    repeat (3) @(posedge reg_clk);
    expect_register(ADDR_STATUS, {3'b010, 2'b00, S_STANDBY}, "STATUS stopped");
    write_register(ADDR_LOCKCFG, 8'h73);
    write_register(ADDR_BAND, 8'hfa);
    write_register(ADDR_IBIAS, 8'h07);
    write_register(ADDR_CTRL, 8'h0e);
    expect_register(ADDR_CTRL, 8'h0e, "CTRL stopped");
    expect_register(ADDR_LOCKCFG, 8'h73, "LOCKCFG stopped");
    expect_register(ADDR_IBIAS, {3'b000, ibias_before}, "IBIAS stopped");
    expect_register(ADDR_BAND, 8'h00, "BAND stopped");
    expect_register(ADDR_STATUS, {3'b010, 2'b00, S_STANDBY}, "STATUS after the writes");
    expect_register(ADDR_UNUSED, 8'h00, "unused address stopped");
    if (`CTRL.ibias_force !== 1'b0 || `CTRL.band_force !== 1'b0 || `CTRL.lock_window !== 4'd4
        || `CTRL.ibias !== ibias_before || `CTRL.state !== S_STANDBY)
        fail("a write acted with clk_half stopped");
    $display("reference stopped for %0.1f ns at reg_clk %0.0f MHz", now_ns() - last_rise_ps / 1000,
             reg_clk_hz / 1e6);

    reference_running = 1'b1;
    wait_flag(1'b0, 2000, reached);
    if (!reached) begin
        fail("ref_loss never cleared");
        return;
    end
    #1000000;
    wait_state(S_STANDBY, 4000, reached);
    if (!reached)
        fail("no STANDBY after the outage");
    if (`CTRL.ibias !== 5'd7 || `CTRL.band !== 4'd10 || `CTRL.lock_window !== 4'd7
        || `CTRL.lock_tolerance !== 4'd3 || `CTRL.lock_enable !== 1'b1)
        fail("the writes did not reach the sequencer and pins");
    wait_crossings();
    expect_register(ADDR_IBIAS, 8'h07, "IBIAS after the outage");
    expect_register(ADDR_BAND, 8'h0a, "BAND after the outage");
    expect_register(ADDR_STATUS, {5'b00000, S_STANDBY}, "STATUS after the outage");
    expect_register(ADDR_CALCOUNT, `CTRL.cal_count, "CALCOUNT after the outage");
    expect_register(ADDR_CTRL, 8'h0e, "CTRL after the outage");
    expect_register(ADDR_LOCKCFG, 8'h73, "LOCKCFG after the outage");
endtask

// A restart written while the reference is lost in LOCKED acts once the reference is back, so the
// sequence starts again from IBIAS_CAL where it would otherwise resume in ACQUIRE.
task automatic case_restart_in_loss(input real bus_hz);
    real lock_ns;
    bit reached;
    reg_clk_hz = bus_hz;
    power_up(195e6, MODE_LOCKED, 0.4);
    wait_lock(16000, lock_ns);
    if (lock_ns < 0) begin
        fail("no lock before the outage");
        return;
    end
    wait_crossings();
    expect_register(ADDR_STATUS, {3'b100, 2'b00, S_LOCKED}, "STATUS locked");

    @(posedge reference);
    reference_running = 1'b0;
    wait_flag(1'b1, 200, reached);
    if (!reached) begin
        fail("ref_loss never rose");
        return;
    end
    repeat (3) @(posedge reg_clk);
    expect_register(ADDR_STATUS, {3'b010, 2'b00, S_LOCKED}, "STATUS in the outage");
    write_register(ADDR_CTRL, 8'h09);
    expect_register(ADDR_CTRL, 8'h08, "CTRL after the restart");
    #1000000;
    if (restarts_seen != 0 || `CTRL.state !== S_LOCKED)
        fail("the restart acted with clk_half stopped");

    reference_running = 1'b1;
    wait_flag(1'b0, 2000, reached);
    if (!reached) begin
        fail("ref_loss never cleared");
        return;
    end
    wait_state(S_IBIAS_CAL, 2000, reached);
    if (!reached)
        fail("no IBIAS_CAL after the outage");
    if (restarts_seen != 1)
        fail($sformatf("%0d restarts reached the sequencer", restarts_seen));
    wait_lock(16000, lock_ns);
    if (lock_ns < 0) begin
        fail("no lock after the restart");
        return;
    end
    wait_crossings();
    expect_register(ADDR_STATUS, {3'b100, 2'b00, S_LOCKED}, "STATUS locked again");
    expect_register(ADDR_CTRL, 8'h08, "CTRL locked again");
endtask

// Reset falls a quarter period into a write of CTRL with the restart bit. Every register reads its
// reset value in reset, no restart reaches the sequencer, and the first write after release counts.
task automatic case_reset_in_write(input real bus_hz);
    bit reached;
    reg_clk_hz = bus_hz;
    power_up(195e6, MODE_DISABLED, 0.6);
    wait_state(S_STANDBY, 6000, reached);
    if (!reached) begin
        fail("no STANDBY");
        return;
    end
    write_register(ADDR_LOCKCFG, 8'h52);
    write_register(ADDR_IBIAS, 8'h05);
    write_register(ADDR_CTRL, 8'h0a);
    wait_crossings();
    if (`CTRL.ibias !== 5'd5 || `CTRL.lock_window !== 4'd5)
        fail("the writes before the reset did not reach the pins");

    @(negedge reg_clk);
    reg_addr  = ADDR_CTRL;
    reg_wdata = 8'h0f;
    reg_we    = 1'b1;
    #(0.25e12 / reg_clk_hz);
    rst_n = 1'b0;
    @(negedge reg_clk);
    reg_we = 1'b0;

    expect_register(ADDR_CTRL, 8'h08, "CTRL in reset");
    expect_register(ADDR_IBIAS, 8'h10, "IBIAS in reset");
    expect_register(ADDR_BAND, 8'h00, "BAND in reset");
    expect_register(ADDR_STATUS, 8'h40, "STATUS in reset");
    expect_register(ADDR_LOCKCFG, 8'h41, "LOCKCFG in reset");
    expect_register(ADDR_CALCOUNT, 8'h00, "CALCOUNT in reset");
    if (`CTRL.ibias_force !== 1'b0 || `CTRL.lock_window !== 4'd4 || `CTRL.lock_tolerance !== 4'd1
        || `CTRL.ibias !== 5'd16)
        fail("clk_half side not at its reset values");
    #100000;
    rst_n = 1'b1;

    write_register(ADDR_LOCKCFG, 8'h63);
    expect_register(ADDR_LOCKCFG, 8'h63, "LOCKCFG after the reset");
    expect_register(ADDR_CTRL, 8'h08, "CTRL after the reset");
    wait_crossings();
    if (`CTRL.lock_window !== 4'd6 || `CTRL.lock_tolerance !== 4'd3 || `CTRL.ibias_force !== 1'b0)
        fail("the write after the reset did not reach clk_half");
    wait_state(S_STANDBY, 6000, reached);
    if (!reached)
        fail("no STANDBY after the reset");
    wait_crossings();
    expect_register(ADDR_STATUS, {5'b00000, S_STANDBY}, "STATUS after the reset");
    expect_register(ADDR_IBIAS, {3'b000, `CTRL.ibias}, "IBIAS after the reset");
    expect_register(ADDR_CALCOUNT, `CTRL.cal_count, "CALCOUNT after the reset");
    if (restarts_seen != 0)
        fail("a restart cut by reset reached the sequencer");
endtask

task automatic run_shared_case(input string name, output bit known);
    known = 1'b1;
    if (name == "cold_start_191")            case_cold_start(191e6, 0.0);
    else if (name == "cold_start_195")       case_cold_start(195e6, 0.37);
    else if (name == "cold_start_199")       case_cold_start(199e6, 0.71);
    else if (name == "loss_ibias_cal")       case_loss(MODE_LOCKED, S_IBIAS_CAL, 1'b0, 1'b1, 199e6);
    else if (name == "loss_band_search")     case_loss(MODE_LOCKED, S_BAND_SEARCH, 1'b1, 1'b0, 199e6);
    else if (name == "loss_acquire")         case_loss(MODE_LOCKED, S_ACQUIRE, 1'b0, 1'b0, 191e6);
    else if (name == "loss_locked")          case_loss(MODE_LOCKED, S_LOCKED, 1'b1, 1'b1, 199e6);
    else if (name == "loss_disabled")        case_loss(MODE_DISABLED, S_STANDBY, 1'b0, 1'b1, 199e6);
    else if (name == "loss_bypass")          case_loss(MODE_BYPASS, S_STANDBY, 1'b1, 1'b0, 199e6);
    else if (name == "mode_changes")         case_mode_changes();
    else if (name == "reset_in_ibias_cal")   case_reset_in(S_IBIAS_CAL);
    else if (name == "reset_in_band_search") case_reset_in(S_BAND_SEARCH);
    else if (name == "reset_in_acquire")     case_reset_in(S_ACQUIRE);
    else if (name == "reset_in_locked")      case_reset_in(S_LOCKED);
    else if (name == "reset_unknowns")       case_reset_unknowns();
    else if (name == "loss_to_disabled")     case_loss_mode_change(MODE_DISABLED);
    else if (name == "loss_to_bypass")       case_loss_mode_change(MODE_BYPASS);
    else if (name == "loss_code0")           case_loss_code(0, `LOSS_TRIALS);
    else if (name == "loss_code16")          case_loss_code(16, `LOSS_TRIALS);
    else if (name == "loss_code31")          case_loss_code(31, `LOSS_TRIALS);
    else if (name == "registers_loss_10")    case_registers_loss(10e6);
    else if (name == "registers_loss_97")    case_registers_loss(97e6);
    else if (name == "registers_loss_200")   case_registers_loss(200e6);
    else if (name == "restart_in_loss")      case_restart_in_loss(10e6);
    else if (name == "reset_in_write")       case_reset_in_write(200e6);
    else known = 1'b0;
endtask

task automatic finish_case();
    if (problems == 0 && breaches == 0)
        $display("verdict %s pass", case_name);
    else
        $display("verdict %s fail: %0d problems, %0d breaches", case_name, problems, breaches);
    $finish;
endtask
