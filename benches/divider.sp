gain network in the buffer loop, both ranges, at codes 16 and 239

* the configuration lists the gain network alone, so the buffer and its bias come from their
* schematics
.include $ROOT/cells/buffer_ota.spice
.include $ROOT/cells/bias_core.spice

vvdd vdd 0 {vdd}
vvss vss 0 0
vrange range 0 {vdd}

* ladder output behind one unit, its thevenin resistance
vcode code 0 {vref * 239 / 256}
xrsource code inp vss sky130_fd_pr__res_high_po w=1.41 l=311

* the buffer drives out through a meter, and its input pair loads fb
xbias vbp vss vdd vss bias_core
xbuffer inp fb drive vbp vss vdd vss buffer_ota
vsense drive out 0
xgain out fb range vdd vss gain_network
cload out vss 2p

* the live core, because a dead one is also a dc solution
.nodeset v(vbp)={vdd - 0.65}

.save v(code) v(inp) v(fb) v(out) v(vbp) v(vdd) i(vsense)

.control
let live = 1

* gain 2, code 239
op
let ratio = v(out) / v(fb)
let rtop = (v(out) - v(fb)) / i(vsense)
let code_high = v(code)
let code_low = code_high * 16 / 239
set ratio_2_239 = "$&ratio"
set rtop_ohm = "$&rtop"
set code_high = "$&code_high"
set code_low = "$&code_low"
let bad = v(vdd) lt 1.5 or v(vdd) - v(vbp) lt 0.3 or abs(v(fb) - v(inp)) gt 0.01 or v(fb) lt 0.1
if bad
  echo "no live loop in gain 2 at code 239"
  let live = 0
end

* gain 2, code 16
alter vcode dc = $code_low
op
let ratio = v(out) / v(fb)
set ratio_2_16 = "$&ratio"
let bad = v(vdd) lt 1.5 or v(vdd) - v(vbp) lt 0.3 or abs(v(fb) - v(inp)) gt 0.01 or v(fb) lt 0.01
if bad
  echo "no live loop in gain 2 at code 16"
  let live = 0
end

* gain 1, code 16
alter vrange dc = 0
op
let bad = v(vdd) lt 1.5 or v(vdd) - v(vbp) lt 0.3 or abs(v(fb) - v(inp)) gt 0.01 or v(fb) lt 0.01
if bad
  echo "no live loop in gain 1 at code 16"
  let live = 0
end

* gain 1, code 239
alter vcode dc = $code_high
op
let ratio = v(out) / v(fb)
set ratio_1_239 = "$&ratio"
let bad = v(vdd) lt 1.5 or v(vdd) - v(vbp) lt 0.3 or abs(v(fb) - v(inp)) gt 0.01 or v(fb) lt 0.1
if bad
  echo "no live loop in gain 1 at code 239"
  let live = 0
end

* worst ratio error in gain 2, and the upper unit from its current at code 239
let error_239 = abs($ratio_2_239 / 2 - 1)
let error_16 = abs($ratio_2_16 / 2 - 1)
let ratio_error_pct = 100 * error_239
if error_16 gt error_239
  let ratio_error_pct = 100 * error_16
end
let rtop_kohm = $rtop_ohm / 1000

* out/fb in gain 1 is printed only. fb draws no dc current, so the bypass drops nothing and
* the ratio is 1 to the solver's tolerance
let gain1_ratio = $ratio_1_239

* a loop that is not live gives figures that fail
if live lt 1
  let ratio_error_pct = 100
  let rtop_kohm = 0
  let gain1_ratio = 0
end
echo "ratio_error_pct = $&ratio_error_pct"
echo "rtop_kohm = $&rtop_kohm"
echo "gain1_ratio = $&gain1_ratio"
.endc

.end
