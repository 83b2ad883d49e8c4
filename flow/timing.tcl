foreach lib $::env(DAC8_CTRL_LIB) {
    read_liberty $lib
}
read_db $::env(DAC8_CTRL_ODB)

# parasitics of this corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(DAC8_CTRL_RCX)
write_spef $::env(DAC8_CTRL_SPEF)

source [file join [file dirname [info script]] check_constraints.tcl]
read_constraints $::env(DAC8_CTRL_SDC)

# a load set after the parasitics is timed wrongly until they are read again
read_spef $::env(DAC8_CTRL_SPEF)

check_constraints

report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4

set report $::env(DAC8_CTRL_REPORT)
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
