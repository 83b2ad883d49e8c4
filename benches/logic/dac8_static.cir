dac8 model static output at every code in both ranges

@supplies@

* code count from 0: code j is applied from (j - 0.5) tcode and sampled at j tcode. a sweep of
* operating points found no solution at some codes, while a transient starts each code from the
* last one's
.param tcode = 10u
.param edge = 10n
vb0 b0 0 pulse(0 1.8 {0.5 * tcode} {edge} {edge} {tcode - edge} {2 * tcode})
vb1 b1 0 pulse(0 1.8 {1.5 * tcode} {edge} {edge} {2 * tcode - edge} {4 * tcode})
vb2 b2 0 pulse(0 1.8 {3.5 * tcode} {edge} {edge} {4 * tcode - edge} {8 * tcode})
vb3 b3 0 pulse(0 1.8 {7.5 * tcode} {edge} {edge} {8 * tcode - edge} {16 * tcode})
vb4 b4 0 pulse(0 1.8 {15.5 * tcode} {edge} {edge} {16 * tcode - edge} {32 * tcode})
vb5 b5 0 pulse(0 1.8 {31.5 * tcode} {edge} {edge} {32 * tcode - edge} {64 * tcode})
vb6 b6 0 pulse(0 1.8 {63.5 * tcode} {edge} {edge} {64 * tcode - edge} {128 * tcode})
vb7 b7 0 pulse(0 1.8 {127.5 * tcode} {edge} {edge} {128 * tcode - edge} {256 * tcode})
vrange0 range0 0 0
vrange1 range1 0 1.8

N0 out0 fb0 fb0 vref range0 b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model
N1 out1 fb1 fb1 vref range1 b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model
.model dac8model dac8
.option rshunt=1e12

.control
pre_osdi @model@
set num_threads=1
set wr_singlescale
option numdgt=12 method=gear
save v(out0) v(out1)
tran 10u 2.56m 0 1u
let reached = time[length(time) - 1] / 2.56m

* a run that stopped early writes no table
if reached > 0.9999
  linearize v(out0) v(out1)
  set sample_plot = $curplot
  setplot new
  let code = vector(512) % 256
  let range = floor(vector(512) / 256)
  let out = vector(512) * 0
  let index = 0
  while index < 256
    let out[index] = {$sample_plot}.v(out0)[index]
    let out[index + 256] = {$sample_plot}.v(out1)[index]
    let index = index + 1
  end
  wrdata @table@ code range out
else
  echo "dac8_static: the run stopped at $&reached of its length"
end
.endc

.end
