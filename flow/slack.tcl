# ============================================================================
# slack.tcl   worst slack of the routed controller at one corner
# ============================================================================

read_db   $::env(FLOW_ODB)
foreach liberty $::env(FLOW_LIBERTY) { read_liberty $liberty }
read_sdc  $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Worst paths
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Figures in ns
puts "setup_ns = [format %.4f [worst_slack -max]]"
puts "hold_ns = [format %.4f [worst_slack -min]]"
