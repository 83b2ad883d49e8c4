dac8 wake-up at code 239 in gain 2: after a supply ramp with pd high, after a short pd pulse, and after power-down

.include $ROOT/cells/dac8.spice
.include $ROOT/benches/wake_stimulus.spice

* supply ramp from zero, with the drivers on a copy of it, so that pd and rst_n follow the supply
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vdrv vdrv 0 dc {vdd} pwl(0 0 10u {vdd})
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

* rst_n low to 10.3 us, code 239 in gain 2 loaded at 10.5 us with pd still high
xstim rst_n clk load code0 code1 code2 code3 code4 code5 code6 code7 range pd vdrv 0 wake_stimulus
xdut vdd 0 vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range pd out dac8
cload out 0 2p

* target: code 239 in gain 2 on static bits with pd low
.include $ROOT/benches/target_239.spice
vfinal vfinal 0 {vdd}
xtarget out_final vfinal vfinal 0 target_239
.nodeset v(xtarget.xanalog.vbp)={vdd - 0.65}

.options abstol=1e-15

.control
save v(out) v(out_final)

op
let target = v(out_final)
echo "target_v = $&target" > wake_targets.txt
echo "target_v = $&target"

* pd falls at 12 us, pulses for 20 ns at 15 us, and is high from 18 to 21 us
tran 5n 24u 0 10n
let out = v(out)
set wr_singlescale
set wr_vecnames
wrdata wake.dat out
.endc

.end
