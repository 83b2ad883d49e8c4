startup of the bias core with its buffer as a follower at mid-scale, on a 10 us supply ramp

* supply ramp from zero, core supply through its own meter
vsupply vdd_source 0 dc {vdd} pwl(0 0 10u {vdd})
rsupply vdd_source vdd 1
vss vss 0 0
vcore vdd vdd_core 0

* mid-scale input through one ladder unit
vin_source vin_ideal 0 {vref / 2}
xrin vin_ideal inp vss sky130_fd_pr__res_high_po w=1.41 l=311

* buffer as a follower into 2 pF, and its bias. the buffer is not a cell of this
* configuration, so its schematic comes in through this include
.include $ROOT/cells/buffer_ota.spice
xota inp out out vbp vss vdd vss buffer_ota
xbias vbp vss vdd_core vss bias_core
cload out vss 2p

* the dc solution must be the live one, because a dead core is also a dc solution and
* would make a dead start look settled
.nodeset v(vbp)={vdd - 0.65}

* the pull-up's inner nodes carry currents far below the default 1 pa
.options abstol=1e-15

.control
save out vdd_source vcore#branch

* targets from the operating point at full supply
op
let supply = v(vdd_source)
let out_target = v(out)
let core_target = i(vcore)
let core_ua = core_target * 1e6
set out_ref = "$&out_target"
set core_ref = "$&core_target"
set supply_ref = "$&supply"
set core_ua_ref = "$&core_ua"
echo "out_v = $&out_target"
echo "core_ua = $&core_ua"

* ramp
tran 10n 20u 0 20n
let run_end = time[length(time) - 1]
let full_supply = vecmax(v(vdd_source))
let ramp_crossing = 10u * 1.62 / full_supply

* a failed operating point falls back to a zero supply, and a dead core has no target
let op_supply = $supply_ref
let core_live = $core_ua_ref
let live = 1
if op_supply < 0.99 * full_supply
  echo "the operating point is not at full supply"
  let live = 0
end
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
let out_us = (out_time - ramp_crossing) * 1e6
let core_us = (core_time - ramp_crossing) * 1e6
echo "out_settle_us = $&out_us"
echo "core_settle_us = $&core_us"

let startup_us = out_us
if core_time > out_time
  let startup_us = core_us
end

* both targets met before the ramp reaches 1.62 v count as a start at the crossing
if startup_us < 0
  let startup_us = 0
end
if out_time >= run_end
  let startup_us = run_end * 1e6
end
if core_time >= run_end
  let startup_us = run_end * 1e6
end
echo "startup_us = $&startup_us"
.endc
.end
