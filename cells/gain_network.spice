.subckt gain_network out fb range vdd vss

* range inverter
* w = 1.1 keeps the pmos off the 1 um bin edge of pfet_01v8
xmpi range_b range vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmni range_b range vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* divider, ladder units with a dummy at each side
* each unit is drawn as a snake of eight fingers whose extracted length is 311 um
xrtop out fb vss sky130_fd_pr__res_high_po w=1.41 l=311
xrbot fb bot vss sky130_fd_pr__res_high_po w=1.41 l=311
xdummy0 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=311
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=1.41 l=311

* matches rtop * ctop to rbot times the pair's capacitance on fb
* top plate on fb and bottom plate on out, because the bottom plate's larger capacitance to
* substrate is harmless on the driven output and would load the divider's high-impedance tap
xctop fb out sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1

* ground switch, gain 2
* four 2.5 um fingers, mid-way between the 2 and 3 um bin edges of nfet_01v8
xmgnd_0 bot range vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmgnd_1 bot range vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmgnd_2 bot range vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmgnd_3 bot range vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bypass, gain 1
* regular vt, to keep its off leakage out of the divider in gain 2
* two 2.2 um fingers on a shared fb strip, clear of the 2 um bin edge
xmbyp_0 out range_b fb vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
xmbyp_1 out range_b fb vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
.ends gain_network
