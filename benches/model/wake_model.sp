dac8 model, held in power-down and woken at code 239 in gain 2, into 2 pF

* a 1 tohm shunt on every node, as in the step deck
.option rshunt=1e12

vvdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

* the run starts from the operating point in power-down, as after a long one, and pd falls at
* release. the register holds its outputs low while pd is high, so each bit of the code rises
* with pd falling, with 1 ns edges from 1 kohm
vpd pd 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
vb0 b0_src 0 pwl(0 0 {release} 0 {release + 1n} {code0 * vdd})
vb1 b1_src 0 pwl(0 0 {release} 0 {release + 1n} {code1 * vdd})
vb2 b2_src 0 pwl(0 0 {release} 0 {release + 1n} {code2 * vdd})
vb3 b3_src 0 pwl(0 0 {release} 0 {release + 1n} {code3 * vdd})
vb4 b4_src 0 pwl(0 0 {release} 0 {release + 1n} {code4 * vdd})
vb5 b5_src 0 pwl(0 0 {release} 0 {release + 1n} {code5 * vdd})
vb6 b6_src 0 pwl(0 0 {release} 0 {release + 1n} {code6 * vdd})
vb7 b7_src 0 pwl(0 0 {release} 0 {release + 1n} {code7 * vdd})
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
rb6 b6_src b6 1k
rb7 b7_src b7 1k
vrange range_src 0 {vdd}
rrange range_src range 1k

nmodel out fb fb vref range b0 b1 b2 b3 b4 b5 b6 b7 pd vdd 0 dac8model
cload out 0 2p

.tran 2n {release + window}

.control
save v(out)
run
wrdata @label@.txt v(out)
.endc

.end
