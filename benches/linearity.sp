linearity of the ladder, switches and buffer over codes 16 to 239

.include $ROOT/cells/dac8.spice

.param tcode = 1m
.param edge = 100n

* supply and reference
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 100

* code count
* each bit is a pulse train, as a counter's bit from code 16. code 16 + j is applied from
* (j + 0.5) tcode and sampled at (j + 1) tcode, half a millisecond after its edge, which is some
* 500 times the settling time that the specification allows
vbit0 level0 0 pulse(0 {vdd} {1.5 * tcode} {edge} {edge} {tcode - edge} {2 * tcode})
vbit1 level1 0 pulse(0 {vdd} {2.5 * tcode} {edge} {edge} {2 * tcode - edge} {4 * tcode})
vbit2 level2 0 pulse(0 {vdd} {4.5 * tcode} {edge} {edge} {4 * tcode - edge} {8 * tcode})
vbit3 level3 0 pulse(0 {vdd} {8.5 * tcode} {edge} {edge} {8 * tcode - edge} {16 * tcode})
vbit4 level4 0 pulse({vdd} 0 {16.5 * tcode} {edge} {edge} {16 * tcode - edge} {32 * tcode})
vbit5 level5 0 pulse(0 {vdd} {16.5 * tcode} {edge} {edge} {32 * tcode - edge} {64 * tcode})
vbit6 level6 0 pulse(0 {vdd} {48.5 * tcode} {edge} {edge} {64 * tcode - edge} {128 * tcode})
vbit7 level7 0 pulse(0 {vdd} {112.5 * tcode} {edge} {edge} {128 * tcode - edge} {256 * tcode})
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
xanalog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb fb out vss vdd vss dac8_analog
cload out 0 2p

.save v(out)

* transient in place of a dc sweep
* under the start-up file's hspice compatibility, ngspice solves every point of a dc sweep from
* scratch, most of them with gmin stepping. a transient starts each code from the last one's
* solution, and its steps grow to a quarter of tcode, where every node sits at its operating point.
* trtol=1e6 leaves the steps to the edges, the step limit and convergence, because only the settled
* samples are read. gear is set here too, because trapezoidal integration rings at such steps.
* default reltol leaves up to 0.04 LSB of error in the figures
.options reltol=1e-5 method=gear trtol=1e6
.tran {tcode} {224 * tcode} 0 {tcode / 4}
.csparam finish = {224 * tcode}

.control
run
let reached = time[length(time) - 1] / finish

* a run that stopped early writes no file
if reached > 0.9999
  linearize v(out)
  set sample_plot = $curplot
  setplot new
  let code = vector(224) + 16
  let output = vector(224)
  let index = 0
  while index < 224
    let output[index] = {$sample_plot}.v(out)[index + 1]
    let index = index + 1
  end
  setscale code
  wrdata linearity.txt output
else
  echo "linearity: the run stopped at $&reached of its length"
end
.endc

.end
