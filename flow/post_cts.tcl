set ::clock_tree_built 1
source $::env(DAC8_CTRL_SDC)

# the SDC's load counts only after the parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
