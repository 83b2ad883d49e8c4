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

* target: code 239 in gain 2 on static bits with pd low
.include $ROOT/benches/target_239.spice
vfinal vfinal 0 {vdd}
xtarget out_final vfinal vfinal 0 target_239
.nodeset v(xtarget.xanalog.vbp)={vdd - 0.65}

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
