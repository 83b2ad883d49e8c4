dac8 analog path on transistors, a step from the first code to the second and back into 2 pF

vvdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

* bits from 1 kohm sources with 1 ns edges: the first code, the second at 0.2 us, the first again
* at 3.2 us
vb0 b0_src 0 pwl(0 {first0 * vdd} 200n {first0 * vdd} 201n {second0 * vdd} 3.2u {second0 * vdd} 3.201u {first0 * vdd})
vb1 b1_src 0 pwl(0 {first1 * vdd} 200n {first1 * vdd} 201n {second1 * vdd} 3.2u {second1 * vdd} 3.201u {first1 * vdd})
vb2 b2_src 0 pwl(0 {first2 * vdd} 200n {first2 * vdd} 201n {second2 * vdd} 3.2u {second2 * vdd} 3.201u {first2 * vdd})
vb3 b3_src 0 pwl(0 {first3 * vdd} 200n {first3 * vdd} 201n {second3 * vdd} 3.2u {second3 * vdd} 3.201u {first3 * vdd})
vb4 b4_src 0 pwl(0 {first4 * vdd} 200n {first4 * vdd} 201n {second4 * vdd} 3.2u {second4 * vdd} 3.201u {first4 * vdd})
vb5 b5_src 0 pwl(0 {first5 * vdd} 200n {first5 * vdd} 201n {second5 * vdd} 3.2u {second5 * vdd} 3.201u {first5 * vdd})
vb6 b6_src 0 pwl(0 {first6 * vdd} 200n {first6 * vdd} 201n {second6 * vdd} 3.2u {second6 * vdd} 3.201u {first6 * vdd})
vb7 b7_src 0 pwl(0 {first7 * vdd} 200n {first7 * vdd} 201n {second7 * vdd} 3.2u {second7 * vdd} 3.201u {first7 * vdd})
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

xanalog b0 b1 b2 b3 b4 b5 b6 b7 range vref fb fb out vdd 0 dac8_analog
cload out 0 2p

.control
save v(out)
tran 2n 6.2u
wrdata @label@_transistors.txt v(out)
.endc

.end
