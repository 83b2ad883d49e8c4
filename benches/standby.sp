dac8 in power-down: entry at code 239 in gain 2, standby current with the clock stopped and running

.include $ROOT/cells/dac8.spice
.include $ROOT/benches/standby_stimulus.spice

vdd vdd 0 {vdd}
* bench drivers on their own supply, and the reference metered apart, so that vdd carries only the dac8
vdrv vdrv 0 {vdd}
vrefsrc vref_src 0 {vref}
vrefmeter vref_src vref_metered 0
rref vref_metered vref 100

xstim rst_n clk load code0 code1 code2 code3 code4 code5 code6 code7 range pd vdrv 0 standby_stimulus
xdut vdd 0 vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range pd out dac8
cload out 0 2p

* the live solution, because a dead core is also a dc solution
.nodeset v(xdut.xanalog.vbp)={vdd - 0.65}

* target: a second analog chain with static bits at code 239 in gain 2 and pd low
vfinal vfinal 0 {vdd}
vrefsrc_final vref_final_src 0 {vref}
rref_final vref_final_src vref_final 100
vhigh high_in 0 {vdd}
xb0 high_in 0 0 vfinal vfinal b0 sky130_fd_sc_hd__buf_2
xb1 high_in 0 0 vfinal vfinal b1 sky130_fd_sc_hd__buf_2
xb2 high_in 0 0 vfinal vfinal b2 sky130_fd_sc_hd__buf_2
xb3 high_in 0 0 vfinal vfinal b3 sky130_fd_sc_hd__buf_2
xb4 0 0 0 vfinal vfinal b4 sky130_fd_sc_hd__buf_2
xb5 high_in 0 0 vfinal vfinal b5 sky130_fd_sc_hd__buf_2
xb6 high_in 0 0 vfinal vfinal b6 sky130_fd_sc_hd__buf_2
xb7 high_in 0 0 vfinal vfinal b7 sky130_fd_sc_hd__buf_2
xbr high_in 0 0 vfinal vfinal range_final sky130_fd_sc_hd__buf_2
xfinal b0 b1 b2 b3 b4 b5 b6 b7 range_final vref_final fb_final fb_final out_final 0 vfinal 0 dac8_analog
cload_final out_final 0 2p
.nodeset v(xfinal.vbp)={vdd - 0.65}

.control
save v(out) v(out_final) v(xdut.xanalog.xota.cz) i(vdd) i(vrefmeter)

op
let target = v(out_final)
echo "target_v = $&target" > standby_targets.txt
echo "target_v = $&target"

* load at 0.5 us, pd rising at 3 us, clock burst at 10 MHz from 7 to 8 us
tran 5n 8u
let out = v(out)
let cz = v(xdut.xanalog.xota.cz)
let supply = -i(vdd)
let reference = -i(vrefmeter)
set wr_singlescale
set wr_vecnames
wrdata standby.dat out cz supply reference
.endc

.end
