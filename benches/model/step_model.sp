dac8 model, gain 2 step from code 16 to 239 and back into 2 pF

* a 1 tohm shunt on every node: without it the model's step stopped on a time step too
* small for some alpha at ff_hot
.option rshunt=1e12

vvdd vdd 0 {vdd}
vrefsrc vref_src 0 {vref}
rref vref_src vref 100

vrise rise_src 0 pwl(0 0 200n 0 201n {vdd} 3.2u {vdd} 3.201u 0)
vfall fall_src 0 pwl(0 {vdd} 200n {vdd} 201n 0 3.2u 0 3.201u {vdd})
vrange range_src 0 {vdd}
rrise rise_src rise 1k
rfall fall_src fall 1k
rrange range_src range 1k

nmodel out vref range rise rise rise rise fall rise rise rise vdd 0 dac8model
cload out 0 2p

.control
save v(out)
tran 2n 6.2u
wrdata step_model.txt v(out)
.endc

.end
