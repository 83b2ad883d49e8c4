dac8 model driven by the register rtl in icarus through d_cosim

vdd vdd 0 1.8
vrefsrc vref_src 0 0.6
rref vref_src vref 100

adrive [clk rst_n load range code7 code6 code5 code4 code3 code2 code1 code0] drive
.model drive d_source input_file="@stimulus@"

actrl [clk rst_n load range code7 code6 code5 code4 code3 code2 code1 code0]
+ [range_q q7 q6 q5 q4 q3 q2 q1 q0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@register@"] delay=1n

abits [range_q q0 q1 q2 q3 q4 q5 q6 q7] [range_a b0 b1 b2 b3 b4 b5 b6 b7] bridge
.model bridge dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=1n t_fall=1n

N1 out fb fb vref range_a b0 b1 b2 b3 b4 b5 b6 b7 0 vdd 0 dac8model
.model dac8model dac8
cload out 0 2p

.control
pre_osdi @model@
set num_threads=1
save v(out) v(vref)
* the maximum step is the d_cosim delay, so that every register output falls within the
* step that icarus has run into and no step is cut back behind icarus time
tran 10n @stop@ 0 1n
set wr_singlescale
set wr_vecnames
wrdata @waveform@ v(out) v(vref)
eprvcd clk rst_n load range code7 code6 code5 code4 code3 code2 code1 code0 range_q q7 q6 q5 q4 q3 q2 q1 q0 > @vcd@
.endc

.end
