supply rejection from vdd to out at code 239, bits and range driven from the dac8's own supply

.include $ROOT/cells/dac8.spice

vdd vdd 0 dc {vdd} ac 1
vrefsrc vref_src 0 {vref}
rref vref_src vref 100
vrange range_level 0 {gain > 1.5 ? vdd : 0}

* code 239 through buffers on vdd, as the register drives the switches
xb0 vdd 0 0 vdd vdd q0 sky130_fd_sc_hd__buf_2
xb1 vdd 0 0 vdd vdd q1 sky130_fd_sc_hd__buf_2
xb2 vdd 0 0 vdd vdd q2 sky130_fd_sc_hd__buf_2
xb3 vdd 0 0 vdd vdd q3 sky130_fd_sc_hd__buf_2
xb4 0 0 0 vdd vdd q4 sky130_fd_sc_hd__buf_2
xb5 vdd 0 0 vdd vdd q5 sky130_fd_sc_hd__buf_2
xb6 vdd 0 0 vdd vdd q6 sky130_fd_sc_hd__buf_2
xb7 vdd 0 0 vdd vdd q7 sky130_fd_sc_hd__buf_2
xbr range_level 0 0 vdd vdd range_q sky130_fd_sc_hd__buf_2

xanalog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb fb out 0 vdd 0 dac8_analog
cload out 0 2p
.nodeset v(xanalog.vbp)={vdd - 0.65}

.control
save v(out)
op
let level = v(out)
echo "out_v = $&level"

ac dec 20 100 10meg
let rejection = -db(v(out))
meas ac psrr_1khz_db find rejection at=1k
meas ac psrr_100khz_db find rejection at=100k
meas ac psrr_1mhz_db find rejection at=1meg
wrdata psrr.txt rejection
.endc

.end
