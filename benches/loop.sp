loop gain of the buffer at the input levels of codes 16, 128 and 239

.include $ROOT/cells/dac8.spice

* supply, reference and range
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_ideal 0 {vref}
rref16 vref_ideal vref16 100
rref128 vref_ideal vref128 100
rref239 vref_ideal vref239 100
vrange range_level 0 {gain > 1.5 ? vdd : 0}


* one buffer loop behind its own ladder
* the ladder stays in, because the pair couples inn to inp and inp sits behind about 72 kohm
.subckt code_loop b0 b1 b2 b3 b4 b5 b6 b7 range_level vref fb inn out vdd vss
xbuf0 b0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbuf1 b1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbuf2 b2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbuf3 b3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbuf4 b4 vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xbuf5 b5 vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xbuf6 b6 vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xbuf7 b7 vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2
xbufr range_level vss vss vdd vdd range_q sky130_fd_sc_hd__buf_2
xanalog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb inn out vss vdd vss dac8_analog
cload out vss 2p
.ends code_loop

* codes 16, 128 and 239
x16 vss vss vss vss vdd vss vss vss range_level vref16 fb16 inn16 out16 vdd vss code_loop
x128 vss vss vss vss vss vss vss vdd range_level vref128 fb128 inn128 out128 vdd vss code_loop
x239 vdd vdd vdd vdd vss vdd vdd vdd range_level vref239 fb239 inn239 out239 vdd vss code_loop

* loop breaks between fb and inn, dc path kept
* a voltage run and a current run, combined by Tian's formula
vi16 inn16 fb16 dc 0 ac 1
ii16 0 fb16 dc 0 ac 0
vi128 inn128 fb128 dc 0 ac 1
ii128 0 fb128 dc 0 ac 0
vi239 inn239 fb239 dc 0 ac 1
ii239 0 fb239 dc 0 ac 0

.save v(fb16) v(inn16) i(vi16) v(fb128) v(inn128) i(vi128) v(fb239) v(inn239) i(vi239)

.control
ac dec 40 10 1g
let tv16 = -v(fb16) / v(inn16)
let tv128 = -v(fb128) / v(inn128)
let tv239 = -v(fb239) / v(inn239)

alter vi16 acmag=0
alter vi128 acmag=0
alter vi239 acmag=0
alter ii16 acmag=1
alter ii128 acmag=1
alter ii239 acmag=1
ac dec 40 10 1g
let ti16 = -(1 + i(vi16)) / i(vi16)
let ti128 = -(1 + i(vi128)) / i(vi128)
let ti239 = -(1 + i(vi239)) / i(vi239)

* loop gain
let t16 = (ac1.tv16 * ti16 - 1) / (ac1.tv16 + ti16 + 2)
let t128 = (ac1.tv128 * ti128 - 1) / (ac1.tv128 + ti128 + 2)
let t239 = (ac1.tv239 * ti239 - 1) / (ac1.tv239 + ti239 + 2)
let gain16 = db(t16)
let gain128 = db(t128)
let gain239 = db(t239)
let phase16 = 180 / pi * cph(t16)
let phase128 = 180 / pi * cph(t128)
let phase239 = 180 / pi * cph(t239)
wrdata loop.txt gain16 phase16 gain128 phase128 gain239 phase239

* a crossover that is not found leaves these values, which fail the row
let fc16 = 0
let fc128 = 0
let fc239 = 0
let ph16 = -180
let ph128 = -180
let ph239 = -180
meas ac fc16 when gain16=0 fall=1
meas ac fc128 when gain128=0 fall=1
meas ac fc239 when gain239=0 fall=1
meas ac ph16 find phase16 when gain16=0 fall=1
meas ac ph128 find phase128 when gain128=0 fall=1
meas ac ph239 find phase239 when gain239=0 fall=1

let pm16 = 180 + ph16
let pm128 = 180 + ph128
let pm239 = 180 + ph239
let mhz16 = fc16 / 1e6
let mhz128 = fc128 / 1e6
let mhz239 = fc239 / 1e6
echo "pm_deg = $&pm16"
echo "pm_deg = $&pm128"
echo "pm_deg = $&pm239"
echo "crossover_mhz = $&mhz16"
echo "crossover_mhz = $&mhz128"
echo "crossover_mhz = $&mhz239"
.endc

.end
