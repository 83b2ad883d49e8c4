phase margin of the buffer as a unity-gain follower at mid-scale

* the configuration lists the buffer alone, so its neighbours come from their schematics
.include $ROOT/cells/bias_core.spice
.include $ROOT/cells/gain_network.spice

vvdd vdd 0 {vdd}
vvss vss 0 0

* mid-scale input behind one ladder unit, the ladder's output resistance
vmid mid 0 {vref / 2}
xrsource mid inp vss sky130_fd_pr__res_high_po w=1.41 l=311

xbias vbp vss vdd vss bias_core
xbuffer inp inn out vbp vss vdd vss buffer_ota
* gain network in gain 1, range held low
xgain out fb vss vdd vss gain_network
cload out vss 2p

* loop broken between fb and inn, dc path kept
* a voltage run and a current run, combined by Tian's formula
vinject inn fb dc 0 ac 1
iinject 0 fb dc 0 ac 0

.save v(fb) v(inn) i(vinject)

.control
ac dec 40 10 1g
let tv = -v(fb) / v(inn)

alter vinject acmag=0
alter iinject acmag=1
ac dec 40 10 1g
let ti = -(1 + i(vinject)) / i(vinject)

let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let gain = db(t)
let phase = 180 / pi * cph(t)

* a crossover that is not found leaves these values, which fail the row
let fc = 0
let ph = -180
meas ac fc when gain=0 fall=1
meas ac ph find phase when gain=0 fall=1

let pm = 180 + ph
let mhz = fc / 1e6
echo "pm_deg = $&pm"
echo "crossover_mhz = $&mhz"
.endc

.end
