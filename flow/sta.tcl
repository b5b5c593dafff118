# ILLA gain control sign-off timing

# Load one corner
read_db $::env(STA_ODB)
read_liberty $::env(STA_LIBERTY)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Read the routed parasitics
# The SPEF is read after the SDC, because a load set later is timed wrongly until the SPEF is read again.
read_spef $::env(STA_SPEF)

# Check the constraints
check_setup -verbose

# Report the worst paths and electrical limits
report_checks -path_delay max -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -fields {slew cap input_pins} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Report the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
