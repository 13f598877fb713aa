# Slack and antenna figures of the routed controller

# Load the routed design at both corners
define_corners slow fast
foreach corner {slow fast} {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db $::env(RESULTS_DIR)/6_final.odb
foreach corner {slow fast} {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Stop on an unclocked register or an unconstrained path
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
    puts $problems
    error "check_setup found unconstrained or unclocked timing"
}

# Print the worst paths
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -fields {slew cap} -digits 3
    report_checks -path_delay min -corner $corner -fields {slew cap} -digits 3
}

# Print the figures of each corner
foreach corner {slow fast} {
    puts [format "figure setup_%s %.4f" $corner [worst_slack -max -corner $corner]]
    puts [format "figure hold_%s %.4f" $corner [worst_slack -min -corner $corner]]
}
puts "figure antenna [check_antennas]"
