loop gain of the dac8 model at the input levels of codes 16, 128 and 239 in both gains

vvdd vdd 0 {vdd}
vref_source vref 0 {vref}
vrange1 range1 0 0
vrange2 range2 0 {vdd}

* one loop a code and gain, broken between fb and inn with the dc path kept
n16_1 out16_1 fb16_1 inn16_1 vref range1 0 0 0 0 vdd 0 0 0 0 vdd 0 dac8model
n128_1 out128_1 fb128_1 inn128_1 vref range1 0 0 0 0 0 0 0 vdd 0 vdd 0 dac8model
n239_1 out239_1 fb239_1 inn239_1 vref range1 vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd 0 dac8model
n16_2 out16_2 fb16_2 inn16_2 vref range2 0 0 0 0 vdd 0 0 0 0 vdd 0 dac8model
n128_2 out128_2 fb128_2 inn128_2 vref range2 0 0 0 0 0 0 0 vdd 0 vdd 0 dac8model
n239_2 out239_2 fb239_2 inn239_2 vref range2 vdd vdd vdd vdd 0 vdd vdd vdd 0 vdd 0 dac8model
cload16_1 out16_1 0 2p
cload128_1 out128_1 0 2p
cload239_1 out239_1 0 2p
cload16_2 out16_2 0 2p
cload128_2 out128_2 0 2p
cload239_2 out239_2 0 2p

* a voltage run and a current run, combined by Tian's formula
vi16_1 inn16_1 fb16_1 dc 0 ac 1
vi128_1 inn128_1 fb128_1 dc 0 ac 1
vi239_1 inn239_1 fb239_1 dc 0 ac 1
vi16_2 inn16_2 fb16_2 dc 0 ac 1
vi128_2 inn128_2 fb128_2 dc 0 ac 1
vi239_2 inn239_2 fb239_2 dc 0 ac 1
ii16_1 0 fb16_1 dc 0 ac 0
ii128_1 0 fb128_1 dc 0 ac 0
ii239_1 0 fb239_1 dc 0 ac 0
ii16_2 0 fb16_2 dc 0 ac 0
ii128_2 0 fb128_2 dc 0 ac 0
ii239_2 0 fb239_2 dc 0 ac 0

.control
ac dec 40 10 1g
foreach name 16_1 128_1 239_1 16_2 128_2 239_2
  let tv$name = -v(fb$name) / v(inn$name)
  alter vi$name acmag=0
  alter ii$name acmag=1
end

ac dec 40 10 1g
foreach name 16_1 128_1 239_1 16_2 128_2 239_2
  let ti = -(1 + i(vi$name)) / i(vi$name)
  let loop = (ac1.tv$name * ti - 1) / (ac1.tv$name + ti + 2)
  let gain$name = db(loop)
  let phase$name = 180 / pi * cph(loop)

  * a crossover that is not found leaves -180 degrees, which fails the row
  let crossing$name = -180
  meas ac crossing$name find phase$name when gain$name=0 fall=1
  let margin = 180 + crossing$name
  echo "pm$name = $&margin"
end
.endc

.end
