dac8 model static output at codes 16 to 239 in both gains

* a 1 tohm shunt on every node, as in the step deck
.option rshunt=1e12

.param tcode = 5u
.param edge = 10n

vvdd vdd 0 {vdd}
vref_source vref 0 {vref}

* code count from code 16, as in the linearity bench. code 16 + j is applied from
* (j + 0.5) tcode and sampled at (j + 1) tcode, where the model has settled to well under
* 0.01 lsb. a sweep of operating points found false solutions at some codes
vbit0 b0 0 pulse(0 {vdd} {1.5 * tcode} {edge} {edge} {tcode - edge} {2 * tcode})
vbit1 b1 0 pulse(0 {vdd} {2.5 * tcode} {edge} {edge} {2 * tcode - edge} {4 * tcode})
vbit2 b2 0 pulse(0 {vdd} {4.5 * tcode} {edge} {edge} {4 * tcode - edge} {8 * tcode})
vbit3 b3 0 pulse(0 {vdd} {8.5 * tcode} {edge} {edge} {8 * tcode - edge} {16 * tcode})
vbit4 b4 0 pulse({vdd} 0 {16.5 * tcode} {edge} {edge} {16 * tcode - edge} {32 * tcode})
vbit5 b5 0 pulse(0 {vdd} {16.5 * tcode} {edge} {edge} {32 * tcode - edge} {64 * tcode})
vbit6 b6 0 pulse(0 {vdd} {48.5 * tcode} {edge} {edge} {64 * tcode - edge} {128 * tcode})
vbit7 b7 0 pulse(0 {vdd} {112.5 * tcode} {edge} {edge} {128 * tcode - edge} {256 * tcode})
vrange1 range1 0 0
vrange2 range2 0 {vdd}

nmodel1 out1 fb1 fb1 vref range1 b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model
cload1 out1 0 2p
nmodel2 out2 fb2 fb2 vref range2 b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model
cload2 out2 0 2p

.options method=gear
.tran {tcode} {224 * tcode} 0 {tcode / 10}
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
  echo "static_model: the run stopped at $&reached of its length"
end
.endc

.end
