# ==============================================================================
# constraint.sdc   Clocks, crossings and port budgets of the test logic
# ==============================================================================

current_design test_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

# The flow times clk_out at 1 GHz at both corners, since it loads them in one
# session. The fast corner is judged again on its own at 1.15 GHz, the highest
# frequency that the trim search visits at ff_hot, through CLK_OUT_PERIOD_NS.
set clk_out_period 1.0
if {[info exists ::env(CLK_OUT_PERIOD_NS)]} {
    set clk_out_period $::env(CLK_OUT_PERIOD_NS)
}
set ref_period     10.0

create_clock -name clk_out -period $clk_out_period [get_ports clk_out]
create_clock -name ref_clk -period $ref_period     [get_ports ref_clk]

# The divided clock sits on the kit buffer after the prescaler, because one on
# the flop's own output stops the clock tree builder
create_generated_clock -name clk_div -source [get_ports clk_out] -divide_by 4 \
    [get_pins u_div_buffer.root/X]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

# ref_clk is asynchronous to clk_out and its divided clock. Every path between
# them ends on a two-flop synchroniser or is the count, which is held while the
# returned toggle crosses two ref_clk cycles, so each keeps a 5 ns bound instead
# of a clock group that would leave it untimed. Hold has no meaning there.
set crossing_bound 5.0
set fast_clocks    [get_clocks {clk_out clk_div}]

set_max_delay $crossing_bound -ignore_clock_latency \
    -from [get_clocks ref_clk] -to $fast_clocks
set_max_delay $crossing_bound -ignore_clock_latency \
    -from $fast_clocks -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to $fast_clocks
set_false_path -hold -from $fast_clocks -to [get_clocks ref_clk]

# The clk_out reset synchroniser feeds the prescaler's synchronous reset
# alone, which only fixes the prescaler's phase, since every state of the
# Johnson counter lies on its cycle. Its release is therefore not timed, within
# the synchroniser or into the prescaler.
set_false_path -from [get_cells u_out_reset.*] -to [get_cells {u_out_reset.* u_prescaler.*}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {start rst_n}]
set outputs [get_ports {count[*] done timeout}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_out ref_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4    -pin X $inputs
set_load         0.010 $outputs

# Tester budgets, 30% of ref_clk each way
set_input_delay  -clock ref_clk -max 3.0 $inputs
set_input_delay  -clock ref_clk -min 0.5 $inputs
set_output_delay -clock ref_clk -max 3.0 $outputs
set_output_delay -clock ref_clk -min 0.0 $outputs
