start of the bias core at full supply from the dead state that a supply ramp leaves in it, with buffer and ladder at code 128, gain 2

* a 10 us ramp from zero for the dead state, then the supply at full value for the release
.param supply_start = 0
vsupply vdd_source 0 dc {vdd} pwl(0 {supply_start} 10u {vdd})
rsupply vdd_source vdd 1
vss vss 0 0
vcore vdd vdd_core 0

* reference
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 100

* code 128 and gain 2
xbuf0 vss vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbuf1 vss vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbuf2 vss vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbuf3 vss vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbuf4 vss vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xbuf5 vss vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xbuf6 vss vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xbuf7 vdd vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2
xbufr vdd vss vss vdd vdd range sky130_fd_sc_hd__buf_2

* the analog chain as in the ramp bench, with the bias core metered apart

* ladder
xsw0 q0 leg0 vref vdd vss ladder_switch
xsw1 q1 leg1 vref vdd vss ladder_switch
xsw2 q2 leg2 vref vdd vss ladder_switch
xsw3 q3 leg3 vref vdd vss ladder_switch
xsw4 q4 leg4 vref vdd vss ladder_switch
xsw5 q5 leg5 vref vdd vss ladder_switch
xsw6 q6 leg6 vref vdd vss ladder_switch
xsw7 q7 leg7 vref vdd vss ladder_switch
xswt vss term vref vdd vss ladder_switch
xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss r2r_ladder

* buffer and bias
xota lad fb out vbp vss vdd vss buffer_ota
xgain out fb range vdd vss gain_network
xbias vbp vss vdd_core vss bias_core
cload out vss 2p

cw_lad lad vss 15f $ wire load estimate
cw_fb fb vss 10f $ wire load estimate
cw_out out vss 25f $ wire load estimate
cw_vbp vbp vss 20f $ wire load estimate
cw_vref vref vss 60f $ wire load estimate

* the targets come from the live solution. the release starts from the nodes that the ramp
* leaves in the core where its current last reads under 1 % of its live value, set as initial
* conditions, which hold only through the transient's own operating point
.nodeset v(vbp)={vdd - 0.65}
.param dead_vbp = 0
.param dead_vbn = 0
.param dead_kick = 0
.param dead_s1 = 0
.param dead_s2 = 0
.param dead_s3 = 0
.ic v(vbp)={dead_vbp} v(xbias.vbn)={dead_vbn} v(xbias.kick)={dead_kick} v(xbias.s1)={dead_s1}
+ v(xbias.s2)={dead_s2} v(xbias.s3)={dead_s3}

.options abstol=1e-15

.control
save out vcore#branch v(vdd_source) v(xbias.vbn) v(xbias.kick) v(xbias.s1) v(xbias.s2) v(xbias.s3)

* targets from the live operating point
op
let out_target = v(out)
let core_target = i(vcore)
let core_ua = core_target * 1e6
set out_ref = "$&out_target"
set core_ref = "$&core_target"
set core_ua_ref = "$&core_ua"
let supply = v(vdd_source)
set full = "$&supply"
echo "out_v = $&out_target"
echo "core_ua = $&core_ua"

* dead state of the ramp
tran 10n 12u 0 20n
let below = abs(i(vcore) / ($core_ref)) lt 0.01
let dead_time = vecmax(time * below)
meas tran ramp_vbn find v(xbias.vbn) at=dead_time
meas tran ramp_kick find v(xbias.kick) at=dead_time
meas tran ramp_s1 find v(xbias.s1) at=dead_time
meas tran ramp_s2 find v(xbias.s2) at=dead_time
meas tran ramp_s3 find v(xbias.s3) at=dead_time
meas tran ramp_supply find v(vdd_source) at=dead_time
let dead_us = dead_time * 1e6
echo "ramp_dead_us = $&dead_us"
alterparam supply_start = $full
alterparam dead_vbp = $full
alterparam dead_vbn = $&ramp_vbn
alterparam dead_kick = $&ramp_kick
alterparam dead_s1 = $&ramp_s1
alterparam dead_s2 = $&ramp_s2
alterparam dead_s3 = $&ramp_s3
reset

* release at full supply
tran 10n 20u 0 20n
let run_end = time[length(time) - 1]
let dead_na = abs(i(vcore)[0]) * 1e9
echo "dead_core_na = $&dead_na"

* a dead core at the operating point has no target
let core_live = $core_ua_ref
let live = 1
if core_live < 1
  echo "the core carries no current at the operating point"
  let live = 0
end

* each entry time is the first sample after the last one outside its band, so a band
* left before the end gives the run's length
let out_time = run_end
let core_time = run_end
if live > 0
  let out_outside = abs(v(out) - ($out_ref)) gt 2.3m
  let core_outside = abs(i(vcore) / ($core_ref) - 1) gt 0.05
  let out_last = vecmax(time * out_outside)
  let core_last = vecmax(time * core_outside)
  let out_time = vecmin(time + (time le out_last))
  let core_time = vecmin(time + (time le core_last))
end
if out_time > run_end
  let out_time = run_end
end
if core_time > run_end
  let core_time = run_end
end
let out_us = out_time * 1e6
let core_us = core_time * 1e6
echo "out_settle_us = $&out_us"
echo "core_settle_us = $&core_us"

let start_us = out_us
if core_time > out_time
  let start_us = core_us
end
if out_time >= run_end
  let start_us = run_end * 1e6
end
if core_time >= run_end
  let start_us = run_end * 1e6
end
echo "dead_start_us = $&start_us"

.endc
.end
