# Routed design at one Liberty corner

read_liberty $::env(TIMING_LIB)
read_verilog $::env(ROUTED_NETLIST)
link_design tvfc_cal
read_spef $::env(ROUTED_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TVFC_SDC)

# Include asynchronous clears and the clock gate
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

check_setup -verbose -no_clock -multiple_clock -loops -generated_clocks
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 3]"
