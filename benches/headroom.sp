drain headroom of the input pair at code 16 and of the tail at code 239

.include $ROOT/cells/dac8.spice

* supply, reference and range
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_ideal 0 {vref}
rref16 vref_ideal vref16 100
rref239 vref_ideal vref239 100
vrange range_level 0 {gain > 1.5 ? vdd : 0}

* one chain behind its own register outputs
.subckt code_chain b0 b1 b2 b3 b4 b5 b6 b7 range_level vref out vdd vss
xbuf0 b0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbuf1 b1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbuf2 b2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbuf3 b3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbuf4 b4 vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xbuf5 b5 vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xbuf6 b6 vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xbuf7 b7 vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2
xbufr range_level vss vss vdd vdd range_q sky130_fd_sc_hd__buf_2
xanalog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb fb out vss vdd vss dac8_analog
cload out vss 2p
.ends code_chain

* codes 16 and 239
x16 vss vss vss vss vdd vss vss vss range_level vref16 out16 vdd vss code_chain
x239 vdd vdd vdd vdd vss vdd vdd vdd range_level vref239 out239 vdd vss code_chain

.control
op

* pair at code 16, the worse of its two devices, each read at its first finger
let tail16 = v(x16.xanalog.xota.tail)
let sd1 = tail16 - v(x16.xanalog.xota.v1)
let sd2 = tail16 - v(x16.xanalog.xota.d2)
let sat1 = @m.x16.xanalog.xota.xmp1_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let sat2 = @m.x16.xanalog.xota.xmp2_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_vsd_mv = 1000 * sd1
let pair_vdsat_mv = 1000 * sat1
if sd2 - sat2 < sd1 - sat1
  let pair_vsd_mv = 1000 * sd2
  let pair_vdsat_mv = 1000 * sat2
end
let pair_margin_mv = pair_vsd_mv - pair_vdsat_mv
let second_gate_mv = 1000 * v(x16.xanalog.xota.v1)
let mirror_gate_mv = 1000 * v(x16.xanalog.xota.d2)
echo "pair_vsd_mv = $&pair_vsd_mv"
echo "pair_vdsat_mv = $&pair_vdsat_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "second_gate_mv = $&second_gate_mv"
echo "mirror_gate_mv = $&mirror_gate_mv"

* tail at code 239
let tail_vsd_mv = 1000 * (v(vdd) - v(x239.xanalog.xota.tail))
let tail_vdsat_mv = 1000 * @m.x239.xanalog.xota.xtail_0.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
echo "tail_vsd_mv = $&tail_vsd_mv"
echo "tail_vdsat_mv = $&tail_vdsat_mv"
echo "tail_margin_mv = $&tail_margin_mv"
.endc

.end
