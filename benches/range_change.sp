dac8 range change at code 239 through the register, gain 1 to gain 2 and back, into 2 pF

.include $ROOT/cells/dac8.spice
.include $ROOT/benches/range_stimulus.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

xstim rst_n clk load code0 code1 code2 code3 code4 code5 code6 code7 range vdrv 0 range_stimulus
xdut vdd 0 vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range 0 out dac8
cload out 0 2p
.nodeset v(xdut.xanalog.vbp)={vdd - 0.65}

* targets: code 239 on static bits, solved at dc in each range
.include $ROOT/benches/target_239.spice
vfinal vfinal 0 {vdd}
vrange range_in 0 0
xtarget out_final range_in vfinal 0 target_239
.nodeset v(xtarget.xanalog.vbp)={vdd - 0.65}

.control
save v(out) v(out_final) v(vfinal)

op
let final = v(out_final)
set gain1 = "$&final"
let high = v(vfinal)
set high = "$&high"
alter vrange dc = $high
op
let final = v(out_final)
set gain2 = "$&final"
echo "target_gain1_v = $gain1" > range_targets.txt
echo "target_gain2_v = $gain2" >> range_targets.txt
echo "target_gain1_v = $gain1"
echo "target_gain2_v = $gain2"

* code 239 loaded in gain 1 at 0.5 us, gain 2 at 3 us and gain 1 at 5.5 us
tran 5n 8u
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata range.dat out
.endc

.end
