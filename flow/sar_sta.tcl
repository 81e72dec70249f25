# ----------------------------------------------------------------------------
# sar_sta.tcl   Routed timing and power of the SAR logic
# ----------------------------------------------------------------------------

set results $::env(SAR_FLOW_RESULTS)
set reports $::env(SAR_FLOW_REPORTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The flow's extraction has one set of rules, so every corner reads the same
# parasitics.
define_corners slow fast typical
read_liberty -corner slow    $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast    $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_liberty -corner typical $lib_dir/sky130_fd_sc_hd__tt_025C_1v80.lib

read_db $results/6_final.odb
foreach corner {slow fast typical} {
    read_spef -corner $corner $results/6_final.spef
}

set ::clock_tree_built 1
read_sdc $::env(NOOCEL_ROOT)/flow/sar_logic.sdc

# ----------------------------------------------------------------------------
# Constraint check
# ----------------------------------------------------------------------------
check_setup -verbose > $reports/check_setup.rpt

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
foreach corner {slow fast} {
    puts "figure setup_slack_${corner}_ns [sta::worst_slack -max -corner $corner]"
    puts "figure hold_slack_${corner}_ns [sta::worst_slack -min -corner $corner]"
}
report_checks -path_delay max -format full_clock -group_path_count 5 > $reports/setup.rpt
report_checks -path_delay min -format full_clock -group_path_count 5 > $reports/hold.rpt

# ----------------------------------------------------------------------------
# Power at the typical corner
# ----------------------------------------------------------------------------
# Activity per clock cycle: the comparator decides 8 times in 44 cycles,
# START pulses once a conversion, and RANGE, CM_EN and RST_N stay put.
set_power_activity -input -activity 0.1
set_power_activity -input_ports [get_ports start] -activity 0.05
set_power_activity -input_ports [get_ports {range cm_en rst_n}] -activity 0.0
report_power -corner typical > $reports/power.rpt
