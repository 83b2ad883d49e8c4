* fb and inn are apart so that a loop bench can break the buffer loop; dac8 joins them
.subckt dac8_analog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb inn out pd vdd vss

* ladder switches
xsw0 q0 leg0 vref vdd vss ladder_switch
xsw1 q1 leg1 vref vdd vss ladder_switch
xsw2 q2 leg2 vref vdd vss ladder_switch
xsw3 q3 leg3 vref vdd vss ladder_switch
xsw4 q4 leg4 vref vdd vss ladder_switch
xsw5 q5 leg5 vref vdd vss ladder_switch
xsw6 q6 leg6 vref vdd vss ladder_switch
xsw7 q7 leg7 vref vdd vss ladder_switch
* held at 0 so that the termination 2r sees the same switch as every bit
xswt vss term vref vdd vss ladder_switch

xlad leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term lad vss r2r_ladder

* buffer
xota lad inn out vbp pd vdd vss buffer_ota
xgain out fb range_q vdd vss gain_network
xbias vbp pd vdd vss bias_core

* wire load estimate
cw_lad lad vss 15f
cw_fb fb vss 10f
cw_out out vss 25f
cw_vbp vbp vss 20f
cw_vref vref vss 60f
cw_pd pd vss 30f
.ends dac8_analog

.subckt dac8 vdd vss vref clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range pd out
xctrl clk rst_n load code0 code1 code2 code3 code4 code5 code6 code7 range pd
+ q0 q1 q2 q3 q4 q5 q6 q7 range_q vdd vss dac8_ctrl
xanalog q0 q1 q2 q3 q4 q5 q6 q7 range_q vref fb fb out pd vdd vss dac8_analog

* wire load estimate, register to switch drivers
cw_q0 q0 vss 8f
cw_q1 q1 vss 8f
cw_q2 q2 vss 8f
cw_q3 q3 vss 8f
cw_q4 q4 vss 8f
cw_q5 q5 vss 8f
cw_q6 q6 vss 8f
cw_q7 q7 vss 8f
cw_range range_q vss 8f
.ends dac8
