* code 239 on static bits, pd low, on its own supply and reference; the range input selects the
* gain, and the operating point of out is the target of the power-down and range-change benches
.subckt target_239 out range vfinal vss
vrefsrc vref_src vss {vref}
rref vref_src vref 100
xb0 vfinal vss vss vfinal vfinal b0 sky130_fd_sc_hd__buf_2
xb1 vfinal vss vss vfinal vfinal b1 sky130_fd_sc_hd__buf_2
xb2 vfinal vss vss vfinal vfinal b2 sky130_fd_sc_hd__buf_2
xb3 vfinal vss vss vfinal vfinal b3 sky130_fd_sc_hd__buf_2
xb4 vss vss vss vfinal vfinal b4 sky130_fd_sc_hd__buf_2
xb5 vfinal vss vss vfinal vfinal b5 sky130_fd_sc_hd__buf_2
xb6 vfinal vss vss vfinal vfinal b6 sky130_fd_sc_hd__buf_2
xb7 vfinal vss vss vfinal vfinal b7 sky130_fd_sc_hd__buf_2
xbr range vss vss vfinal vfinal range_bit sky130_fd_sc_hd__buf_2
xanalog b0 b1 b2 b3 b4 b5 b6 b7 range_bit vref fb fb out vss vfinal vss dac8_analog
cload out vss 2p
.ends target_239
