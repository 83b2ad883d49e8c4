dac8 model, a step from the first code to the second and back into 2 pF

* a 1 tohm shunt on every node: without it the model's step stopped on a time step too
* small at ff_hot
.option rshunt=1e12

vvdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

* bits from 1 kohm sources with 1 ns edges: the first code, the second at start, the first again
* one hold later
vb0 b0_src 0 pwl(0 {first0 * vdd} {start} {first0 * vdd} {start + 1n} {second0 * vdd} {start + hold} {second0 * vdd} {start + hold + 1n} {first0 * vdd})
vb1 b1_src 0 pwl(0 {first1 * vdd} {start} {first1 * vdd} {start + 1n} {second1 * vdd} {start + hold} {second1 * vdd} {start + hold + 1n} {first1 * vdd})
vb2 b2_src 0 pwl(0 {first2 * vdd} {start} {first2 * vdd} {start + 1n} {second2 * vdd} {start + hold} {second2 * vdd} {start + hold + 1n} {first2 * vdd})
vb3 b3_src 0 pwl(0 {first3 * vdd} {start} {first3 * vdd} {start + 1n} {second3 * vdd} {start + hold} {second3 * vdd} {start + hold + 1n} {first3 * vdd})
vb4 b4_src 0 pwl(0 {first4 * vdd} {start} {first4 * vdd} {start + 1n} {second4 * vdd} {start + hold} {second4 * vdd} {start + hold + 1n} {first4 * vdd})
vb5 b5_src 0 pwl(0 {first5 * vdd} {start} {first5 * vdd} {start + 1n} {second5 * vdd} {start + hold} {second5 * vdd} {start + hold + 1n} {first5 * vdd})
vb6 b6_src 0 pwl(0 {first6 * vdd} {start} {first6 * vdd} {start + 1n} {second6 * vdd} {start + hold} {second6 * vdd} {start + hold + 1n} {first6 * vdd})
vb7 b7_src 0 pwl(0 {first7 * vdd} {start} {first7 * vdd} {start + 1n} {second7 * vdd} {start + hold} {second7 * vdd} {start + hold + 1n} {first7 * vdd})
rb0 b0_src b0 1k
rb1 b1_src b1 1k
rb2 b2_src b2 1k
rb3 b3_src b3 1k
rb4 b4_src b4 1k
rb5 b5_src b5 1k
rb6 b6_src b6 1k
rb7 b7_src b7 1k
vrange range_src 0 {(gain - 1) * vdd}
rrange range_src range 1k

nmodel out fb fb vref range b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model
cload out 0 2p

.tran 2n {start + 2 * hold}

.control
save v(out)
run
wrdata @label@.txt v(out)
.endc

.end
