read_db $::env(DAC8_CTRL_ODB)

drt::check_drc -output_file $::env(DAC8_CTRL_DRC_REPORT)
check_antennas -report_file $::env(DAC8_CTRL_ANTENNA_REPORT)
