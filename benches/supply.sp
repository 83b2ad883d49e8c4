dac8 supply current, idle at code 239 in gain 2 and code 16 in gain 1

.include $ROOT/cells/dac8.spice
.include $ROOT/benches/supply_stimulus.spice

vdd vdd 0 {vdd}
* bench drivers on their own supply, and the reference from its own source, so that vdd carries only the dac8
vdrv vdrv 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

xstim rst_n clk load code0 code1 code2 code3 code4 code5 code6 code7 range vdrv 0 supply_stimulus
xdut vdd 0 vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range 0 out dac8
cload out 0 2p

.control
save v(out) i(vdd)

* loads at 0.5 us (239, gain 2) and 4.5 us (16, gain 1); the current is averaged over the last 0.9 us of each
tran 10n 8.5u
meas tran idd_high avg i(vdd) from=3.5u to=4.4u
meas tran idd_low avg i(vdd) from=7.5u to=8.4u
let idd_high_ua = -idd_high * 1e6
let idd_low_ua = -idd_low * 1e6
echo "* code 239, gain 2"
echo "idd_ua = $&idd_high_ua"
echo "* code 16, gain 1"
echo "idd_ua = $&idd_low_ua"
.endc

.end
