state of the bias core's start-up branch with the core running, loaded by the buffer at mid-scale

vsupply vdd 0 {vdd}
vss vss 0 0
vcore vdd vdd_core 0

* mid-scale input behind one ladder unit, buffer in gain 1
vmid mid 0 {vref / 2}
xrsource mid inp vss sky130_fd_pr__res_high_po w=1.41 l=311

xbias vbp vss vdd_core vss bias_core
xbuffer inp fb out vbp vss vdd vss buffer_ota
xgain out fb vss vdd vss gain_network
cload out vss 2p

* the live solution, because the dead one would show the branch firing
.nodeset v(vbp)={vdd - 0.65}

* the pull-up's inner nodes carry currents far below the default 1 pa
.options abstol=1e-15

.save vcore#branch v(xbias.kick) v(xbias.vbn)

.control
op

* xst3 conducts from vbp into vbn only once kick rises a threshold above vbn
let core_ua = i(vcore) * 1e6
let kick_mv = abs(v(xbias.kick)) * 1000
let vbn_mv = v(xbias.vbn) * 1000
echo "core_ua = $&core_ua"
echo "vbn_mv = $&vbn_mv"
echo "kick_mv = $&kick_mv"
.endc

.end
