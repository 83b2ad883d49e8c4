dac8 analog path on transistors, output at codes 16 to 239 in both gains

.param tcode = 1m
.param edge = 100n

vvdd vdd 0 {vdd}
vref_source1 vref_ideal1 0 {vref}
rref1 vref_ideal1 vref1 100
vref_source2 vref_ideal2 0 {vref}
rref2 vref_ideal2 vref2 100

* code count from code 16, as in the linearity bench: code 16 + j is applied from
* (j + 0.5) tcode and sampled at (j + 1) tcode
vbit0 level0 0 pulse(0 {vdd} {1.5 * tcode} {edge} {edge} {tcode - edge} {2 * tcode})
vbit1 level1 0 pulse(0 {vdd} {2.5 * tcode} {edge} {edge} {2 * tcode - edge} {4 * tcode})
vbit2 level2 0 pulse(0 {vdd} {4.5 * tcode} {edge} {edge} {4 * tcode - edge} {8 * tcode})
vbit3 level3 0 pulse(0 {vdd} {8.5 * tcode} {edge} {edge} {8 * tcode - edge} {16 * tcode})
vbit4 level4 0 pulse({vdd} 0 {16.5 * tcode} {edge} {edge} {16 * tcode - edge} {32 * tcode})
vbit5 level5 0 pulse(0 {vdd} {16.5 * tcode} {edge} {edge} {32 * tcode - edge} {64 * tcode})
vbit6 level6 0 pulse(0 {vdd} {48.5 * tcode} {edge} {edge} {64 * tcode - edge} {128 * tcode})
vbit7 level7 0 pulse(0 {vdd} {112.5 * tcode} {edge} {edge} {128 * tcode - edge} {256 * tcode})
rbit0 level0 q0 1k
rbit1 level1 q1 1k
rbit2 level2 q2 1k
rbit3 level3 q3 1k
rbit4 level4 q4 1k
rbit5 level5 q5 1k
rbit6 level6 q6 1k
rbit7 level7 q7 1k
vrange1 range1 0 0
vrange2 range2 0 {vdd}

* one chain a gain, each with its own reference
xanalog1 q0 q1 q2 q3 q4 q5 q6 q7 range1 vref1 fb1 fb1 out1 0 vdd 0 dac8_analog
cload1 out1 0 2p
xanalog2 q0 q1 q2 q3 q4 q5 q6 q7 range2 vref2 fb2 fb2 out2 0 vdd 0 dac8_analog
cload2 out2 0 2p

* default tolerances, which leave up to about 0.04 lsb in the outputs. trtol=1e6 leaves the
* steps to the edges and the step limit, because only settled samples are read
.options method=gear trtol=1e6
.tran {tcode} {224 * tcode} 0 {tcode / 4}
.csparam finish = {224 * tcode}

.control
save v(out1) v(out2)
run
let reached = time[length(time) - 1] / finish

* a run that stopped early writes no file
if reached > 0.9999
  linearize v(out1) v(out2)
  set sample_plot = $curplot
  setplot new
  let code = vector(224) + 16
  let gain1 = vector(224)
  let gain2 = vector(224)
  let index = 0
  while index < 224
    let gain1[index] = {$sample_plot}.v(out1)[index + 1]
    let gain2[index] = {$sample_plot}.v(out2)[index + 1]
    let index = index + 1
  end
  setscale code
  wrdata @label@.txt gain1 gain2
else
  echo "static: the run stopped at $&reached of its length"
end
.endc

.end
