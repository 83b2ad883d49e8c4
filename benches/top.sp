dac8 whole circuit, codes loaded through the register in both gains

.include $ROOT/cells/dac8.spice
.include $ROOT/benches/top_stimulus.spice

vdd vdd 0 {vdd}
* bench drivers on their own supply, so that vdd carries only the dac8
vdrv vdrv 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

xstim rst_n clk load code0 code1 code2 code3 code4 code5 code6 code7 range vdrv 0 top_stimulus
xdut vdd 0 vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range 0 out dac8
cload out 0 2p

.control
save v(out) v(vref_src)
tran 10n 40.5u

* window k loads at 0.5 us + k 2.5 us; its output is averaged just before the next load
compose gain values 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2
compose code values 16 17 18 20 24 96 160 239 16 17 18 20 24 96 160 239
let level = vector(16)
let reference = vector(16)
let window = 0
while window < 16
  let from = 0.5u + window * 2.5u + 2.3u
  let to = from + 0.15u
  unlet average
  meas tran average avg v(out) from=$&from to=$&to
  let level[window] = average
  let reference[window] = v(vref_src)[0]
  let window = window + 1
end

setplot new
let gain = tran1.gain
let code = tran1.code
let out = tran1.level
let vref = tran1.reference
set wr_singlescale
set wr_vecnames
wrdata top.dat gain code out vref
.endc

.end
