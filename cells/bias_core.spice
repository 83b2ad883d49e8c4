.subckt bias_core vbp pd vdd vss

* pmos mirror, xm4 is the 5 ua diode that the buffer copies
xm4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nmos pair, k = 4 as four unit instances
xm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2a vbp vbn rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2b vbp vbn rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2c vbp vbn rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2d vbp vbn rtop vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* about 16.7 kohm, set for exactly 5 ua in xm4 at tt
xr rtop vss vss sky130_fd_pr__res_high_po w=1.41 l=71.25

* start-up
* the pull-up is four long pmos in series with the gate at vss, about 0.17 ua at tt and
* 0.26 to 0.30 ua at ff, 1.98 v once the core runs. its gate must not go to vbn, because the
* gate capacitance then lifts vbn with the supply ramp and xst2 holds kick low.
* l = 16, because l = 20 at w = 0.42 has no valid ss model
xst1a s1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1b s2 vss s1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1c s3 vss s2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst1d kick vss s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* sized at -40 c, 1.98 v, where the pull-up is strongest. with the core running it can sink
* 5.9 to 7.3 times the pull-up's current over the five processes, so kick stays near 10 mv.
* at a dead vbn it leaks 26 pa at ff, 85 c. 1.5/1.5 lies inside one bin (w 1 to 3, l 1 to 2)
xst2 kick vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* source on vbn, so it is reverse biased once the core runs
xst3 st kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* opens xst3's path in power-down, where kick sits at vdd with vbp high and vbn low
xst3s vbp pdb st vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* kick is left to its pull-up, so that pd falling is a start from the dead state. held low
* instead, kick would make every wake-up wait for the pull-up's 0.2 ua
xpdi_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xpdi_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_p vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
xoff_n vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias_core
