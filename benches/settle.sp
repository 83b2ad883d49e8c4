dac8 settling between codes 16 and 239 in gain 2 into 2 pF

.include $ROOT/cells/dac8.spice
.include $ROOT/benches/settle_stimulus.spice

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

xstim rst_n clk load code0 code1 code2 code3 code4 code5 code6 code7 range vdrv 0 settle_stimulus
xdut vdd 0 vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range 0 out dac8
cload out 0 2p

* final values: a second analog chain with static bits, solved at dc for each code
vfinal vfinal 0 {vdd}
vrefsrc_final vref_final_src 0 {vref}
rref_final vref_final_src vref_final 100
vb0 b0_in 0 0
vb1 b1_in 0 0
vb2 b2_in 0 0
vb3 b3_in 0 0
vb4 b4_in 0 0
vb5 b5_in 0 0
vb6 b6_in 0 0
vb7 b7_in 0 0
xb0 b0_in 0 0 vfinal vfinal b0 sky130_fd_sc_hd__buf_2
xb1 b1_in 0 0 vfinal vfinal b1 sky130_fd_sc_hd__buf_2
xb2 b2_in 0 0 vfinal vfinal b2 sky130_fd_sc_hd__buf_2
xb3 b3_in 0 0 vfinal vfinal b3 sky130_fd_sc_hd__buf_2
xb4 b4_in 0 0 vfinal vfinal b4 sky130_fd_sc_hd__buf_2
xb5 b5_in 0 0 vfinal vfinal b5 sky130_fd_sc_hd__buf_2
xb6 b6_in 0 0 vfinal vfinal b6 sky130_fd_sc_hd__buf_2
xb7 b7_in 0 0 vfinal vfinal b7 sky130_fd_sc_hd__buf_2
xfinal b0 b1 b2 b3 b4 b5 b6 b7 vfinal vref_final fb_final fb_final out_final 0 vfinal 0 dac8_analog
cload_final out_final 0 2p

.control
save v(out) v(out_final) v(vdd)

* code 16, then code 239; values cross plots as shell variables
op
let high = v(vdd)
set high = "$&high"
alter vb4 dc = $high
op
let final = v(out_final)
set final_low = "$&final"

alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
alter vb4 dc = 0
alter vb5 dc = $high
alter vb6 dc = $high
alter vb7 dc = $high
op
let final = v(out_final)
set final_high = "$&final"
echo "final_16_v = $final_low"
echo "final_239_v = $final_high"

* loads at 0.5 us (16), 3.5 us (239) and 6.5 us (16); each edge has 2.95 us
tran 5n 9.5u
let window = 2.95u
let band = 2.3m
let error_rise = abs(v(out) - $final_high)
let error_fall = abs(v(out) - $final_low)

* a sentinel far past the window stands in for a measure that finds no crossing,
* so an output that never enters the band reads as the window length
let leave_rise = 1
let leave_fall = 1
meas tran leave_rise when error_rise=2.3m fall=last from=3.5u to=6.45u
meas tran leave_fall when error_fall=2.3m fall=last from=6.5u to=9.45u
meas tran end_rise find error_rise at=6.45u
meas tran end_fall find error_fall at=9.45u

let settle_rise = leave_rise - 3.5u
let settle_fall = leave_fall - 6.5u
if settle_rise > window | end_rise > band
  let settle_rise = window
end
if settle_fall > window | end_fall > band
  let settle_fall = window
end
let settle_rise_us = settle_rise * 1e6
let settle_fall_us = settle_fall * 1e6
echo "* rising edge, 16 to 239"
echo "settle_us = $&settle_rise_us"
echo "* falling edge, 239 to 16"
echo "settle_us = $&settle_fall_us"
.endc

.end
