buffer mirror output against its drain voltage, for the dac8 model

vvdd vdd 0 {vdd}
idiode vdd diode {idiode}
voutput output 0 0
xmirror diode output 0 mirror_copy

.control
save i(voutput) v(diode)
op
let diode_op = v(diode)
echo "diode_op = $&diode_op"
dc voutput 0 1 10m
let current = i(voutput)
wrdata mirror_current.txt current
.endc

.end
