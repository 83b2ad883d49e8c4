buffer and ladder parameters for the dac8 model, gain 2


vvdd vdd 0 {vdd}
vrange range 0 {vdd}

* open loop at codes 128 and 16: each loop is closed for dc through lbig and opened for ac
* by cbig, so the operating point is that of gain 2 while fb does not load inn
vinp inp 0 dc {vref * 128 / 256} ac 1
xota inp inn out vbp 0 vdd 0 buffer_ota
xbias vbp 0 vdd 0 bias_core
xgain out fb range vdd 0 gain_network
cload out 0 2p
lbig fb inn 1e6
cbig inn 0 1

vinp_low inp_low 0 dc {vref * 16 / 256} ac 1
xota_low inp_low inn_low out_low vbp_low 0 vdd 0 buffer_ota
xbias_low vbp_low 0 vdd 0 bias_core
xgain_low out_low fb_low range vdd 0 gain_network
cload_low out_low 0 2p
lbig_low fb_low inn_low 1e6
cbig_low inn_low 0 1

* open loop at code 128 with both inputs driven together, for the common source's capacitance
vinp_cm inp_cm 0 dc {vref * 128 / 256} ac 1
xota_cm inp_cm inn_cm out_cm vbp_cm 0 vdd 0 buffer_ota
xbias_cm vbp_cm 0 vdd 0 bias_core
xgain_cm out_cm fb_cm range vdd 0 gain_network
cload_cm out_cm 0 2p
lbig_cm fb_cm inn_cm 1e6
cbig_cm inn_cm inp_cm 1

* ladder alone at code 128, driven by a test current at its output
vref_source vref_ideal 0 {vref}
rref vref_ideal vref 100
xsw0 0 leg0 vref vdd 0 ladder_switch
xsw1 0 leg1 vref vdd 0 ladder_switch
xsw2 0 leg2 vref vdd 0 ladder_switch
xsw3 0 leg3 vref vdd 0 ladder_switch
xsw4 0 leg4 vref vdd 0 ladder_switch
xsw5 0 leg5 vref vdd 0 ladder_switch
xsw6 0 leg6 vref vdd 0 ladder_switch
xsw7 vdd leg7 vref vdd 0 ladder_switch
xswt 0 term vref vdd 0 ladder_switch
xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad 0 r2r_ladder
itest 0 lad dc 0 ac 1

* ladder alone with one bit set, driven from that bit's reference (ladder_bits.spice)
xbits vdd 0 lad0 lad1 lad2 lad3 lad4 lad5 lad6 lad7 ladder_bits

* gain network alone in each range, driven at its output
vnet2 net2_out 0 dc {vref} ac 1
xnet2 net2_out net2_fb vdd vdd 0 gain_network
vnet1 net1_out 0 dc {vref} ac 1
xnet1 net1_out net1_fb 0 vdd 0 gain_network

* output source current: the pair is driven apart so that the second stage is off, and out
* is held at mid-scale
vforce_in force_in 0 {vref}
vforce force_out 0 {vref}
xota_force force_in 0 force_out vbp_force 0 vdd 0 buffer_ota
xbias_force vbp_force 0 vdd 0 bias_core

* the same at the output level of code 239, for the source's own output conductance
vforce_top force_top 0 {vref * 239 / 128}
xota_top force_in 0 force_top vbp_top 0 vdd 0 buffer_ota
xbias_top vbp_top 0 vdd 0 bias_core

* copy of the miller capacitors, for their value at this corner
vcm cm 0 dc 0 ac 1
xmiller cm 0 miller_copy

.control
save v(xota_cm.tail) v(xota.d2) v(xota_low.d2) v(xota_low.tail) v(inp_low) v(inp) v(out) v(out_low) v(xota_low.v1) v(xota_low.cz) v(xota.v1) v(xota.cz) v(xota.tail) v(lad) v(lad0) v(lad1) v(lad2) v(lad3) v(lad4) v(lad5) v(lad6) v(lad7) i(vcm) i(vforce) i(vforce_top) v(net2_fb) i(vnet2) v(net1_fb) i(vnet1)
op
let out_op = v(out)
let inp_op = v(inp)
let v1_op = v(xota.v1)
let tail_op = v(xota.tail)
let low_op = v(out_low)
let inp_low_op = v(inp_low)
let tail_low_op = v(xota_low.tail)
let d2_op = v(xota.d2)
let source_current = i(vforce)
let source_top = i(vforce_top)
let bit0_op = v(lad0)
let bit1_op = v(lad1)
let bit2_op = v(lad2)
let bit3_op = v(lad3)
let bit4_op = v(lad4)
let bit5_op = v(lad5)
let bit6_op = v(lad6)
let bit7_op = v(lad7)
echo "out_op = $&out_op"
echo "inp_op = $&inp_op"
echo "v1_op = $&v1_op"
echo "tail_op = $&tail_op"
echo "low_op = $&low_op"
echo "inp_low_op = $&inp_low_op"
echo "tail_low_op = $&tail_low_op"
echo "d2_op = $&d2_op"
echo "source_current = $&source_current"
echo "source_top = $&source_top"
echo "bit0_op = $&bit0_op"
echo "bit1_op = $&bit1_op"
echo "bit2_op = $&bit2_op"
echo "bit3_op = $&bit3_op"
echo "bit4_op = $&bit4_op"
echo "bit5_op = $&bit5_op"
echo "bit6_op = $&bit6_op"
echo "bit7_op = $&bit7_op"

ac dec 20 1k 100meg
let miller = abs(imag(i(vcm))) / (2 * pi * frequency)
meas ac cc_meas find miller at=1meg
wrdata open_loop.txt v(xota.v1) v(xota.cz) v(out) v(xota.d2)
wrdata open_loop_low.txt v(xota_low.v1) v(xota_low.cz) v(out_low) v(xota_low.d2)
wrdata common_mode.txt v(xota_cm.tail)
wrdata ladder.txt v(lad)
wrdata ladder_bits.txt v(lad0) v(lad1) v(lad2) v(lad3) v(lad4) v(lad5) v(lad6) v(lad7)
wrdata network.txt v(net2_fb) i(vnet2) v(net1_fb) i(vnet1)
.endc

.end
