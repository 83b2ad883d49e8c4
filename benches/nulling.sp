nulling resistor and second-stage transconductance at a mid-scale input in gain 1

vvdd vdd 0 {vdd}
vvss vss 0 0

* mid-scale input behind one ladder unit
vmid mid 0 {vref / 2}
xrsource mid inp vss sky130_fd_pr__res_high_po w=1.41 l=311

xbias vbp vss vdd vss bias_core
xbuffer inp fb out vbp vss vdd vss buffer_ota
xgain out fb vss vdd vss gain_network
cload out 0 2p

.control
op
* m6 is 240 alike fingers, and this bench runs without mismatch
let gm6_ms = 240000 * @m.xbuffer.xm6_0.msky130_fd_pr__nfet_01v8_lvt[gm]
let rz_kohm = 0.001 / @m.xbuffer.xmz.msky130_fd_pr__nfet_01v8_lvt[gds]
let rz_gm6 = rz_kohm * gm6_ms
let gate_v = v(xbuffer.vz)
echo "gm6_ms = $&gm6_ms"
echo "rz_kohm = $&rz_kohm"
echo "rz_gm6 = $&rz_gm6"
echo "gate_v = $&gate_v"
.endc

.end
