yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang rtl/dac8_ctrl.sv --top dac8_ctrl
synth -top dac8_ctrl -flatten

# map to kit cells
# the lpflow cells belong to designs with more than one power domain, and the flow does not use them
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# anything left unmapped or undriven stops the build
check -assert -mapped -noinit
stat -liberty $liberty

file mkdir build
select dac8_ctrl
write_json -selected build/dac8_ctrl.json
