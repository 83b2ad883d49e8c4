on-resistance of one ladder switch into a 2r leg of ladder units, and its break-before-make

vvdd vdd 0 {vdd}
vvss vss 0 0

* reference through the same 100 ohm as the whole-circuit benches
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 100

* code bit from a kit buffer, as the register drives it
vbit level 0 dc {vdd} pulse(0 {vdd} 20n 100p 100p 50n 200n)
xbuf level vss vss vdd vdd d sky130_fd_sc_hd__buf_2

xdut d leg vref vdd vss ladder_switch

* one 2r leg, two ladder units in series. its far end follows the bit to the other end of the
* reference, so the leg carries the most current that the ladder can put through it
xunita leg mid vss sky130_fd_pr__res_high_po w=1.41 l=311
xunitb mid far vss sky130_fd_pr__res_high_po w=1.41 l=311
vmeter far far_source 0
bfar far_source 0 v = {vref} * (1 - v(level) / {vdd})

* switch threshold from one finger of the switch at 0.1 ua * w / l
ithreshold vdd vth {0.1u * 6.5 / 0.15}
xthreshold vth vth vss vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.387 as=1.387 pd=9.093 ps=9.093

* the drop across a switch is a fraction of a millivolt
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
save v(vref) v(leg) v(far) i(vmeter) v(vth) v(xdut.up) v(xdut.dn)

* vref switch on, leg current out of vref
op
let threshold = v(vth)
let iup = abs(i(vmeter))
let ron_up = abs(v(vref) - v(leg)) / iup
let leg_up = abs(v(leg) - v(far)) / iup
let up_pct = 100 * ron_up / leg_up
let iup_ua = iup * 1e6
let leg_kohm = leg_up / 1e3
echo "leg_kohm = $&leg_kohm"
echo "ileg_up_ua = $&iup_ua"
echo "ron_up_ohm = $&ron_up"
echo "ron_up_pct = $&up_pct"
set up_copy = "$&up_pct"
set threshold_copy = "$&threshold"

* vss switch on, leg current into vss
alter vbit dc = 0
op
let idn = abs(i(vmeter))
let ron_dn = abs(v(leg)) / idn
let leg_dn = abs(v(far) - v(leg)) / idn
let dn_pct = 100 * ron_dn / leg_dn
let idn_ua = idn * 1e6
echo "ileg_dn_ua = $&idn_ua"
echo "ron_dn_ohm = $&ron_dn"
echo "ron_dn_pct = $&dn_pct"

let ron_pct = $up_copy
if dn_pct > ron_pct
  let ron_pct = dn_pct
end
echo "ron_pct = $&ron_pct"

* break-before-make on the rising (20 ns) and falling (70 ns) edges of the bit.
* a gate counts as on above the finger's threshold to vss, which is early for the vref
* switch, whose source sits at vref. the margin is that threshold less the highest point
* that both gates reach together
tran 10p 150n
let threshold_v = $threshold_copy
let lower_gate = (v(xdut.up) + v(xdut.dn) - abs(v(xdut.up) - v(xdut.dn))) / 2
let both_on = (v(xdut.up) gt threshold_v) * (v(xdut.dn) gt threshold_v)
meas tran overlap_rise integ both_on from=10n to=60n
meas tran overlap_fall integ both_on from=60n to=150n
meas tran crossing_rise max lower_gate from=10n to=60n
meas tran crossing_fall max lower_gate from=60n to=150n
let overlap_rise_ns = overlap_rise * 1e9
let overlap_fall_ns = overlap_fall * 1e9
let bbm_margin_v = threshold_v - crossing_rise
if crossing_fall > crossing_rise
  let bbm_margin_v = threshold_v - crossing_fall
end
echo "threshold_v = $&threshold_v"
echo "crossing_rise_v = $&crossing_rise"
echo "crossing_fall_v = $&crossing_fall"
echo "overlap_rise_ns = $&overlap_rise_ns"
echo "overlap_fall_ns = $&overlap_fall_ns"
echo "bbm_margin_v = $&bbm_margin_v"
.endc
.end
