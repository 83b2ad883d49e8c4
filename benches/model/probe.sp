capacitances on the buffer's v1 and out with v1 and cz held, for the dac8 model

vvdd vdd 0 {vdd}

* pair balanced at the input level of code 128 and out held at mid-scale. v1 and cz are held
* together, so that the miller capacitor carries no current of v1's
vlevel level 0 {vref * 128 / 256}
vhold hold 0 dc {vref} ac 0
vv1 v1 0 dc 0 ac 1
vcz cz 0 dc 0
xbias vbp 0 vdd 0 bias_core
xota level level hold vbp 0 vdd 0 v1 cz buffer_probe

* a dead core is also a dc solution
.nodeset v(vbp)={vdd - 0.65}

.control
save i(vv1) i(vhold)

* the loop's vectors are made before the first analysis, so that every plot finds them
let levels = vector(21) * 25m
let index = 0
let level = 0

* out driven with v1 and cz at vss, where m6 is off
op
alter vv1 acmag=0
alter vhold acmag=1
ac lin 1 1meg 1meg
let out_off = -imag(i(vhold)) / (2 * pi * frequency)
echo "out_off = $&out_off"
alter vv1 acmag=1
alter vhold acmag=0

* v1 from vss to 0.5 V
while index < 21
  let level = levels[index]
  alter @vv1[dc] = level
  alter @vcz[dc] = level
  ac lin 1 1meg 1meg
  let capacitance = -imag(i(vv1)) / (2 * pi * frequency)
  echo "v1_point = $&level $&capacitance"
  let index = index + 1
end
.endc

.end
