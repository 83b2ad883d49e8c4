input-referred offset of the buffer in gain 1 at mid-scale

vvdd vdd 0 {vdd}
vvss vss 0 0

* mid-scale input behind one ladder unit, the ladder's output resistance
vmid mid 0 {vref / 2}
xrsource mid inp vss sky130_fd_pr__res_high_po w=1.41 l=311

xbias vbp vss vdd vss bias_core
xbuffer inp fb out vbp vss vdd vss buffer_ota
xgain out fb vss vdd vss gain_network
cload out 0 2p

.save v(out) v(inp)

.control
op
let offset = 1000 * (v(out) - v(inp))
echo "offset_mv = $&offset"
.endc

.end
