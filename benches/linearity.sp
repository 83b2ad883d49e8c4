linearity of the ladder, switches and buffer over codes 16 to 239

.include $ROOT/cells/dac8.spice

* supply and reference
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 100

* code sweep
* the sweep runs in half codes, and each bit level ramps to its new value over the first half.
* a whole step through the drivers' cross-coupled gates costs far more Newton iterations.
.func settled(x) {floor(x + 1e-4)}
.func ramp(x) {min(1, 2 * (x + 1e-4 - settled(x)))}
.func bit(n, weight) {floor(n / weight) - 2 * floor(n / (2 * weight))}
.func level(x, weight) {bit(settled(x) - 1, weight) + (bit(settled(x), weight) - bit(settled(x) - 1, weight)) * ramp(x)}
vcode code 0 16
bbit0 level0 0 v = {vdd} * level(v(code), 1)
bbit1 level1 0 v = {vdd} * level(v(code), 2)
bbit2 level2 0 v = {vdd} * level(v(code), 4)
bbit3 level3 0 v = {vdd} * level(v(code), 8)
bbit4 level4 0 v = {vdd} * level(v(code), 16)
bbit5 level5 0 v = {vdd} * level(v(code), 32)
bbit6 level6 0 v = {vdd} * level(v(code), 64)
bbit7 level7 0 v = {vdd} * level(v(code), 128)
vrange range_level 0 {gain > 1.5 ? vdd : 0}

* input buffers
xbuf0 level0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbuf1 level1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbuf2 level2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbuf3 level3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbuf4 level4 vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xbuf5 level5 vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xbuf6 level6 vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xbuf7 level7 vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2
xbufr range_level vss vss vdd vdd range_q sky130_fd_sc_hd__buf_2

* ladder, switches, buffer, gain network and bias, as in the whole circuit without its register
xanalog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb fb out vdd vss dac8_analog
cload out 0 2p

.save v(out)

* default reltol leaves up to 0.04 LSB of error in the figures
.options reltol=1e-5

* sweep continuation
* under hspice compatibility ngspice solves every dc sweep point from scratch, with gmin
* stepping at most of them. an event-driven instance anywhere in the circuit puts the sweep on
* the mixed-signal path, which starts each point from the last one. this pull-down drives nothing
aidle idle idle_pull
.model idle_pull d_pulldown

.control
dc vcode 16 239.5 0.5
set sweep_plot = $curplot
let settled_out = v(out)
let points = length(settled_out)

* an index past the end reads the last point, so a sweep that stopped early writes no file
if points = 448
  setplot new
  let code = vector(224) + 16
  let output = vector(224)
  let index = 0
  while index < 224
    let output[index] = {$sweep_plot}.settled_out[2 * index + 1]
    let index = index + 1
  end
  setscale code
  wrdata linearity.txt output
else
  echo "linearity: the sweep has $&points points, not 448"
end
.endc

.end
