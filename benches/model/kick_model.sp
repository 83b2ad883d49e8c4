dac8 model input kick, gain 2, code 16 to 239 and back with the ladder's delays left out

* a 1 tohm shunt on every node: without it the model's step stopped on a time step too
* small for some alpha at ff_hot
.option rshunt=1e12

vvdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

vrise rise_src 0 pwl(0 0 200n 0 201n {vdd} 2.2u {vdd} 2.201u 0)
vfall fall_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 2.2u 0 2.201u {vdd})
vrange range 0 {vdd}

nmodel out vref range rise_src rise_src rise_src rise_src fall_src rise_src rise_src rise_src vdd 0 dac8model
cload out 0 2p

.control
save v(nmodel#lad)
tran 1n 4.2u
wrdata kick_model.txt v(nmodel#lad)
.endc

.end
