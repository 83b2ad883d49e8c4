.subckt buffer_ota inp inn out vbp vdd vss

* tail, four units of the bias diode
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* input pair
* 160 um2 a device for offset. the n-well goes to vdd, because at 37 mV in and ff, 85 C, 1.62 V
* a well tied to the source leaves the pair no drain headroom
xmp1 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmp2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58

* mirror, weak inversion
* 80/1 rather than 40/2 at the same area: its gate sits about 45 mV lower, which the pair needs
* as drain headroom at 37 mV in at fs, 85 C, 1.62 V
xmn1 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmn2 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* second stage
* m6 runs below the mirror's current density, so that at 37.5 mV out, where it is in its linear
* region, its gate sits level with the mirror's diode. both pair devices then see the same drain
* voltage, and a pair near the edge of saturation at fs, 85 C adds little offset.
* l = 1 holds its gate near 3 pF
xm6 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=720 l=1 ad=208.8 as=208.8 pd=1440.58 ps=1440.58
xm7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* miller compensation with nulling mos
* rz is about 5.3 kohm at tt, near 7 / gm6 and not (1 + cl / cc) / gm6, because the 3 pF
* gate of m6 is not small against cc. cc is 2 pF for the same reason
xmz v1 vz cz vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cc in two halves, because the kit's mim cap is at most 30 um a side
xcca out cz sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63
xccb out cz sky130_fd_pr__cap_mim_m3_1 w=22.63 l=22.63

* nulling replica
* m11 copies m6 at the same current density, so va follows v1, and m10 sets the overdrive of
* mz. rz then stays within 6 % of its tt value over the corners, where a fixed gate voltage
* lets it move from -9 % to +34 %
xm8 vz vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm10 vz vz va vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm11 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=66 l=1 ad=19.14 as=19.14 pd=132.58 ps=132.58
.ends buffer_ota
