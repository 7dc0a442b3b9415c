# Timing of the routed controller at one corner

# Load the routed design with this corner's Liberty alone
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
set ::clock_tree_built 1
source $::env(OSTRA_SDC_FILE)
read_spef $::env(RESULTS)/6_final.spef

# Report the worst paths and slacks
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
