* buffer_ota, extracted by Magic
.subckt buffer_ota inp inn out vbp vdd vss
X0 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=1
X1 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X5 vdd vbp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=4 l=1
X6 vz vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X7 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=16 l=2
X8 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=16 l=2
X9 v1 vz cz vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=1
X12 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=2
X13 vss d2 d2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=2
X14 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=2
X15 vss d2 v1 vss sky130_fd_pr__nfet_01v8_lvt
+ ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=2
X16 v1 d2 cz vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
X17 v1 d2 vss vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
* X18 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2
X10 out cz sky130_fd_pr__cap_mim_m3_1 l=22.63 w=22.63
Cw0 out cz 1.5e-15
Cw1 out vss 5.2e-15
.ends buffer_ota

* bias_core, extracted by Magic
.subckt bias_core vbp vdd vss
X0 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=2 l=1
X2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=8 l=1
X3 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X4 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=16 l=2
.ends bias_core
