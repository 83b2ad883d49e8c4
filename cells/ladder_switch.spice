.subckt ladder_switch d leg vref vdd vss

* input inverter
xmpi db d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni db d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* break-before-make: each gate is a nor that waits for the other switch's gate.
* the feedback nmos is wide against the series pmos, so a gate starts to rise only
* once the other gate has fallen near an nmos threshold
xmpu1 pu db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpu2 up dn pu vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnu1 up db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnu2 up dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

xmpd1 pd d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpd2 dn up pd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd1 dn d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd2 dn up vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switches
* 6.5 um fingers, between the 5.05 and 7 um bins. the vref switch has only vdd - 0.6 V of gate
* drive, so it has four fingers to the vss switch's two. at ss, 1.62 V, -40 C and 3.8 ua they
* are 69 and 52 ohm, 0.044 and 0.033 % of a 2r leg. hot they rise, the vref switch to 96 ohm
* (0.076 %) at fs, 1.62 V, 85 C; six and three fingers held that too, but put half as much
* again of gate charge into the legs at every code change
* ad, as, pd and ps share each device's drawn strips out evenly among its fingers
xmup_0 leg up vref vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.073 as=1.544 pd=6.83 ps=10.225
xmup_1 leg up vref vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.073 as=1.544 pd=6.83 ps=10.225
xmup_2 leg up vref vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.073 as=1.544 pd=6.83 ps=10.225
xmup_3 leg up vref vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.073 as=1.544 pd=6.83 ps=10.225
xmdn_0 leg dn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.073 as=2.016 pd=6.83 ps=13.62
xmdn_1 leg dn vss vss sky130_fd_pr__nfet_01v8_lvt w=6.5 l=0.15 ad=1.073 as=2.016 pd=6.83 ps=13.62

.ends ladder_switch
