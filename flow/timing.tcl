# Routed test logic at one corner

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Read the constraints with this corner's period
set ::clock_tree_built 1
set ::div8_period $::env(FLOW_PERIOD)
read_sdc $::env(FLOW_SDC)

# Refuse unclocked or unconstrained paths
if {![check_setup -verbose]} {
    error "check_setup found unclocked or unconstrained timing"
}

# Report the worst paths of each group
report_checks -path_delay min_max -group_path_count 1 -format full_clock_expanded -digits 3

puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
