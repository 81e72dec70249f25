# ----------------------------------------------------------------------------
# sar_logic.sdc   Timing constraints of the SAR logic
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
set period 5000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# On-chip variation
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set inputs  [get_ports {rst_n start range cm_en comp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs

# ----------------------------------------------------------------------------
# Input and output budgets
# ----------------------------------------------------------------------------
# The comparator fires on the falling edge of CLK and holds its decision up
# to the next falling edge.
set_input_delay -clock clk -max 3000.0 [get_ports comp]
set_input_delay -clock clk -min 2500.0 [get_ports comp]

# RST_N, START, RANGE and CM_EN come from the bench at any time. RST_N and
# START pass two flops, and RANGE and CM_EN are read two cycles after START,
# so they are timed as if they changed anywhere in the first half of the
# cycle.
set_input_delay -clock clk -max 2500.0 [get_ports {rst_n start range cm_en}]
set_input_delay -clock clk -min 0.0    [get_ports {rst_n start range cm_en}]

# The outputs are given 10 ns after CLK rises. The channel benches run the
# co-simulated logic with 3 ns bridge edges, well inside that budget.
set_output_delay -clock clk -max [expr {$period - 10.0}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
