DNL and output resistance of the R-2R ladder at lad, through its nine switches

* the configuration lists the ladder alone, so the switches come from their schematic
.include $ROOT/cells/ladder_switch.spice

* supply and reference, the reference behind the same 100 ohm as in the linearity bench
vvdd vdd 0 {vdd}
vvss vss 0 0
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 100
.csparam supply = {vdd}

* bits from kit buffers, as the register's flops drive them
vbit0 level0 0 dc 0
vbit1 level1 0 dc 0
vbit2 level2 0 dc 0
vbit3 level3 0 dc 0
vbit4 level4 0 dc 0
vbit5 level5 0 dc 0
vbit6 level6 0 dc 0
vbit7 level7 0 dc 0
xbuf0 level0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_2
xbuf1 level1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_2
xbuf2 level2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_2
xbuf3 level3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_2
xbuf4 level4 vss vss vdd vdd q4 sky130_fd_sc_hd__buf_2
xbuf5 level5 vss vss vdd vdd q5 sky130_fd_sc_hd__buf_2
xbuf6 level6 vss vss vdd vdd q6 sky130_fd_sc_hd__buf_2
xbuf7 level7 vss vss vdd vdd q7 sky130_fd_sc_hd__buf_2

* switches and ladder as in dac8_analog
xsw0 q0 leg0 vref vdd vss ladder_switch
xsw1 q1 leg1 vref vdd vss ladder_switch
xsw2 q2 leg2 vref vdd vss ladder_switch
xsw3 q3 leg3 vref vdd vss ladder_switch
xsw4 q4 leg4 vref vdd vss ladder_switch
xsw5 q5 leg5 vref vdd vss ladder_switch
xsw6 q6 leg6 vref vdd vss ladder_switch
xsw7 q7 leg7 vref vdd vss ladder_switch
xswt vss term vref vdd vss ladder_switch
xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss r2r_ladder

* test current into lad, and one unit from the schematic's w and l as the design value
itest 0 lad dc 0
iunit 0 unit dc 0
xunit unit vss vss sky130_fd_pr__res_high_po w=1.41 l=311

.save v(lad) v(unit)

.control
setplot new
set sweep = $curplot

* output resistance, every leg at vss
op
set done = $curplot
setplot $sweep
let idle = {$done}.v(lad)
destroy $done
alter itest dc = 1u
alter iunit dc = 1u
op
set done = $curplot
setplot $sweep
let rout = ({$done}.v(lad) - idle) / 1u
let runit = {$done}.v(unit) / 1u
destroy $done
alter itest dc = 0
if runit > 0
  let rout_kohm = rout / 1k
  let unit_kohm = runit / 1k
  let rout_error_pct = 100 * abs(rout / runit - 1)
  echo "rout_kohm = $&rout_kohm"
  echo "unit_kohm = $&unit_kohm"
  echo "rout_error_pct = $&rout_error_pct"
else
  echo "ladder: the reference unit gives no resistance"
end

* codes 16 to 239, one operating point each
let output = vector(224)
let index = 0
while index < 224
  let rest = index + 16
  let level0 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level1 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level2 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level3 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level4 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level5 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level6 = supply * (rest - 2 * floor(rest / 2))
  let rest = floor(rest / 2)
  let level7 = supply * (rest - 2 * floor(rest / 2))
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  alter vbit3 dc = $&level3
  alter vbit4 dc = $&level4
  alter vbit5 dc = $&level5
  alter vbit6 dc = $&level6
  alter vbit7 dc = $&level7
  op
  set done = $curplot
  setplot $sweep
  let output[index] = {$done}.v(lad)
  destroy $done
  let index = index + 1
end

* dnl against the endpoint lsb
let lsb = (output[223] - output[0]) / 223
if lsb > 0
  let dnl_lsb = 0
  let dnl_code = 0
  let index = 1
  while index < 224
    let error = abs((output[index] - output[index - 1]) / lsb - 1)
    if error > dnl_lsb
      let dnl_lsb = error
      let dnl_code = index + 16
    end
    let index = index + 1
  end
  let lsb_mv = lsb * 1e3
  echo "dnl_lsb = $&dnl_lsb"
  echo "dnl_code = $&dnl_code"
  echo "lsb_mv = $&lsb_mv"
else
  echo "ladder: the output does not rise from code 16 to 239"
end
.endc

.end
