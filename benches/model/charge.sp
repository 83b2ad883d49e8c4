input pair gate charge for the dac8 model, one input ramped across the pair with the drains held

vvdd vdd 0 {vdd}
xbias vbp 0 vdd 0 bias_core
xtail tail vbp vdd tail_copy
xpair inp inn drain1 drain2 tail vbp vdd 0 pair_copy

* drains at their mid-scale levels, inn at the input level of code 128, inp ramped from 1 us
vdrain1 drain1 0 {v1q}
vdrain2 drain2 0 {d2q}
vinn inn 0 {level}
vinp inp 0 pwl(0 {level - span} 1u {level - span} 21u {level + span})

* the gate currents are tens of nanoamperes
.options abstol=1e-15

.control
save v(inp) i(vinp) i(vinn) v(tail)
tran 20n 21u
wrdata charge.txt v(inp) i(vinp) i(vinn) v(tail)
.endc

.end
