dac8 analog path on transistors, gain 2 step from code 16 to 239 and back into 2 pF

vvdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

* bits from 1 kohm sources with 1 ns edges: code 16, then 239 at 0.2 us, then 16 at 3.2 us
vrise rise_src 0 pwl(0 0 200n 0 201n {vdd} 3.2u {vdd} 3.201u 0)
vfall fall_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 3.2u 0 3.201u {vdd})
vrange range_src 0 {vdd}
rrise rise_src rise 1k
rfall fall_src fall 1k
rrange range_src range 1k

xanalog rise rise rise rise fall rise rise rise range vref fb fb out vdd 0 dac8_analog
cload out 0 2p

.control
save v(out)
tran 2n 6.2u
wrdata step_transistors.txt v(out)
.endc

.end
