read_liberty $::env(DAC8_CTRL_LIB)
read_verilog $::env(DAC8_CTRL_NETLIST)
link_design dac8_ctrl

source [file join [file dirname [info script]] .. .. flow check_constraints.tcl]
read_constraints $::env(DAC8_CTRL_SDC)
check_constraints

# reference of the port delays
lassign [at_mean_arrival clk] - clock - pin
puts "port delays from [get_full_name $pin] on $clock"
