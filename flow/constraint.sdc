# Trock control logic: clocks at their fastest, ports and crossings
current_design trock_ctrl

# clocks
# clk_half is the 199 MHz reference halved, fb the free-running prescaler at its fastest, fb2 twice fb,
# and reg_clk the integrator's bus clock at its fastest
create_clock -name clk_half -period 10.05 [get_ports clk_half]
create_clock -name fb -period 3.125 [get_ports fb]
create_clock -name fb2 -period 1.6 [get_ports fb2]
create_clock -name reg_clk -period 5.0 [get_ports reg_clk]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

proc period {clock} {
    return [get_property [get_clocks $clock] period]
}

proc other_clocks {clock clocks} {
    return [lsearch -all -inline -not -exact $clocks $clock]
}

# A port timed against several clocks is never timed from one of them to another.
proc separate_clocks {port clocks} {
    foreach launch $clocks {
        foreach capture [other_clocks $launch $clocks] {
            set_false_path -from [get_clocks $launch] -through $port -to [get_clocks $capture]
        }
    }
}

# Register port, synchronous to reg_clk. The integrator's side takes 30 % of the period at each end,
# which leaves 40 % for the read path from reg_addr through the read multiplexer to reg_rdata.
set register_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set_input_delay -clock reg_clk -max [expr {0.3 * [period reg_clk]}] $register_inputs
set_input_delay -clock reg_clk -min [expr {0.1 * [period reg_clk]}] $register_inputs
set_output_delay -clock reg_clk -max [expr {0.3 * [period reg_clk]}] [get_ports reg_rdata*]
set_output_delay -clock reg_clk -min 0 [get_ports reg_rdata*]

# Asynchronous inputs go through two-flop or reset synchronisers in each domain that reads them.
# They must reach the first stage within half a period of that domain's clock, and have no hold
# check because they may change at any time.
foreach {names clocks} {
    {hi lo pll_on ref_on} {clk_half}
    {mode*}               {clk_half fb2}
    {rst_n}               {clk_half fb fb2 reg_clk}
} {
    set ports [get_ports $names]
    foreach clock $clocks {
        set_input_delay -clock $clock -max [expr {0.5 * [period $clock]}] -add_delay $ports
        set_input_delay -clock $clock -min 0 -add_delay $ports
    }
    separate_clocks $ports $clocks
    set_false_path -hold -from $ports
}

# Block enables, codes and flags go to analog blocks, which either take them as levels or retime
# them on their own clocks. Each must settle within 90 % of the period of every clock that drives it,
# counted from the ideal edge, so the clock tree's latency is spent inside that budget.
foreach {names clocks} {
    {vco_en div_en guard force band* ibias* cal_fail} {clk_half}
    {pump_en sel_pll sel_ref lock}                  {clk_half fb2}
    {ref_loss}                                      {fb2}
} {
    set ports [get_ports $names]
    foreach clock $clocks {
        set_output_delay -clock $clock -max [expr {0.1 * [period $clock]}] -add_delay $ports
        set_output_delay -clock $clock -min 0 -add_delay $ports
    }
    separate_clocks $ports $clocks
}

# Crossings
# Every path between the clocks ends on a two-flop synchroniser, on a reset synchroniser's
# asynchronous clear, on the counter's held result, which stays still while its request is high, or
# on a held word of the register block, which stays still until its acknowledge is back. Each is
# bounded by the faster clock's period, without latency, and has no hold check.
set crossing_clocks {clk_half fb fb2 reg_clk}
foreach launch $crossing_clocks {
    foreach capture [other_clocks $launch $crossing_clocks] {
        set bound [expr {min([period $launch], [period $capture])}]
        set_max_delay $bound -ignore_clock_latency -from [get_clocks $launch] -to [get_clocks $capture]
        set_false_path -hold -from [get_clocks $launch] -to [get_clocks $capture]
    }
}
