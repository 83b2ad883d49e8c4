tail source of the buffer against its drain voltage, for the dac8 model

vvdd vdd 0 {vdd}
xbias vbp 0 vdd 0 bias_core
vdrain drain 0 0
xtail drain vbp vdd tail_copy

.control
save i(vdrain)
dc vdrain 0 2 10m
let current = i(vdrain)
wrdata tail_current.txt current
.endc

.end
