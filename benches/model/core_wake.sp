bias core start after power-down with its buffer load, and the out clamp, for the dac8 model

vvdd vdd 0 {vdd}
vrange range 0 {vdd}

* core and buffer at the input level of code 239, the loop closed through the gain-2 network
* into 2 pF. the buffer draws its supply through its own meter, whose current is the sum of its
* mirrors of vbp. pd is low for the operating point and high from the start of the transient
vpd pd 0 dc 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
vinp inp 0 {vref * 239 / 256}
vmeter vdd vdd_buffer 0
xota inp fb out vbp pd vdd_buffer 0 buffer_ota
xbias vbp pd vdd 0 bias_core
xgain out fb range vdd 0 gain_network
cload out 0 2p

* the out clamp alone, its gate at vdd and its drain 10 mV above vss
vgate gate 0 {vdd}
vclamp clamp 0 10m
xclamp clamp gate 0 clamp_copy

* a dead core is also a dc solution
.nodeset v(vbp)={vdd - 0.65}

.csparam finish = {release + window}

.control
save i(vmeter) i(vclamp) v(xota.cz)
op
let meter_op = i(vmeter)
let clamp_current = -i(vclamp)
echo "meter_op = $&meter_op"
echo "clamp_current = $&clamp_current"
tran 0.5n $&finish 0 0.5n
wrdata core_wake.txt i(vmeter)

* cz's level in power-down, from the transient's own initial point
let cz_off = v(xota.cz)[0]
echo "cz_off = $&cz_off"
.endc

.end
