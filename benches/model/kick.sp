buffer input kick for the dac8 model, gain 2, input stepped through the ladder's resistance

vvdd vdd 0 {vdd}
vrange range 0 {vdd}

* codes 16, 239 at 0.2 us and 16 at 2.2 us
vstep step 0 pwl(0 {vref * 16 / 256} 200n {vref * 16 / 256} 201n {vref * 239 / 256}
+ 2.2u {vref * 239 / 256} 2.201u {vref * 16 / 256})
rladder step inp {rlad}
cladder inp 0 {clad}
xota inp fb out vbp vdd 0 buffer_ota
xbias vbp vdd 0 bias_core
xgain out fb range vdd 0 gain_network
cload out 0 2p

.control
save v(inp)
tran 1n 4.2u
wrdata kick_transistors.txt v(inp)
.endc

.end
