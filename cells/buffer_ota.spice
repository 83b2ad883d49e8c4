* typed out by cells/buffer_ota.py, one instance a drawn finger
.subckt buffer_ota inp inn out vbp pd vdd vss

* tail, four units of the bias diode
* every pmos on vbp is an 8/1 finger, so the mirror ratios hold in whichever bin the finger falls
xtail_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair
* 160 um2 a device for offset. the n-well goes to vdd, because at 37 mV in and ff, 85 C, 1.62 V
* a well tied to the source leaves the pair no drain headroom. l = 2 sits on a bin edge, but the
* pair's vsg moves by under 1 mV from l = 1.98 to 2.02, so both sides of it were kept
xmp1_0 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_1 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_2 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_3 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_4 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_5 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_6 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_7 v1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_0 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_1 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_2 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_3 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_4 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_5 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_6 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_7 d2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror, weak inversion
* 192/1.25 a side: l clear of the 1 and 2 um bin edges, and 240 um2 a device for offset. at a
* w/l of 154 its gate sits about 40 mV below the old 80/1 at fs, 85 C, 1.62 V, which the pair
* needs as drain headroom at 37 mV in
xmn1_0 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_1 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_2 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_3 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_4 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_5 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_6 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_7 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_8 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_9 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_10 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_11 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_12 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_13 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_14 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_15 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_16 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_17 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_18 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_19 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_20 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_21 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_22 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_23 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_24 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_25 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_26 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_27 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_28 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_29 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_30 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn1_31 d2 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_0 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_1 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_2 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_3 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_4 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_5 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_6 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_7 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_8 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_9 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_10 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_11 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_12 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_13 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_14 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_15 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_16 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_17 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_18 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_19 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_20 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_21 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_22 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_23 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_24 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_25 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_26 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_27 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_28 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_29 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_30 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmn2_31 v1 d2 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.25 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage
* m6 runs below the mirror's current density, so that at 37.5 mV out, where it is in its linear
* region, its gate sits level with the mirror's diode. both pair devices then see the same drain
* voltage, and a pair near the edge of saturation at fs, 85 C adds little offset.
* l = 0.75 keeps the finger between the 0.5 and 1 um bin edges
xm6_0 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_1 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_2 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_3 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_4 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_5 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_6 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_7 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_8 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_9 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_10 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_11 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_12 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_13 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_14 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_15 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_16 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_17 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_18 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_19 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_20 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_21 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_22 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_23 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_24 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_25 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_26 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_27 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_28 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_29 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_30 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_31 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_32 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_33 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_34 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_35 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_36 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_37 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_38 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_39 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_40 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_41 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_42 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_43 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_44 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_45 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_46 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_47 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_48 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_49 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_50 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_51 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_52 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_53 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_54 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_55 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_56 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_57 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_58 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_59 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_60 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_61 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_62 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_63 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_64 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_65 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_66 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_67 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_68 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_69 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_70 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_71 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_72 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_73 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_74 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_75 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_76 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_77 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_78 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_79 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_80 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_81 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_82 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_83 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_84 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_85 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_86 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_87 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_88 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_89 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_90 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_91 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_92 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_93 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_94 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_95 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_96 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_97 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_98 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_99 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_100 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_101 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_102 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_103 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_104 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_105 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_106 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_107 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_108 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_109 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_110 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_111 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_112 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_113 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_114 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_115 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_116 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_117 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_118 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_119 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_120 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_121 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_122 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_123 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_124 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_125 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_126 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_127 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_128 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_129 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_130 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_131 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_132 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_133 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_134 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_135 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_136 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_137 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_138 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_139 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_140 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_141 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_142 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_143 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_144 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_145 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_146 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_147 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_148 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_149 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_150 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_151 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_152 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_153 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_154 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_155 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_156 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_157 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_158 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_159 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_160 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_161 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_162 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_163 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_164 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_165 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_166 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_167 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_168 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_169 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_170 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_171 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_172 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_173 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_174 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_175 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_176 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_177 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_178 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_179 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_180 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_181 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_182 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_183 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_184 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_185 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_186 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_187 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_188 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_189 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_190 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_191 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_192 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_193 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_194 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_195 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_196 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_197 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_198 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_199 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_200 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_201 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_202 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_203 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_204 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_205 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_206 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_207 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_208 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_209 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_210 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_211 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_212 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_213 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_214 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_215 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_216 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_217 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_218 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_219 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_220 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_221 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_222 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_223 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_224 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_225 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_226 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_227 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_228 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_229 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_230 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_231 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_232 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_233 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_234 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_235 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_236 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_237 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_238 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6_239 out v1 vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7_0 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_1 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_2 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_3 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_4 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_5 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_6 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_7 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_8 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7_9 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller compensation with nulling mos
* rz is about 5.3 kohm at tt, near 7 / gm6 and not (1 + cl / cc) / gm6, because the gate of m6
* is not small against cc. cc is 2.5 pF, because the mirror's and m6's gates sit on the two
* inner poles
xmz v1 vz cz vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* cc in two halves, because the kit's mim cap is at most 30 um a side
xcca out cz sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xccb out cz sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* nulling replica
* m11 copies m6 at the same current density, so va follows v1, and m10 sets the overdrive of
* mz. rz then stays within 6 % of its tt value over the corners, where a fixed gate voltage
* lets it move from -9 % to +34 %
xm8 vz vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm10 vz vz va vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11_0 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_1 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_2 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_3 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_4 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_5 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_6 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_7 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_8 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_9 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_10 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_11 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_12 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_13 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_14 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_15 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_16 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_17 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_18 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_19 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_20 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm11_21 va va vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.75 ad=1.74 as=1.74 pd=12.58 ps=12.58

* power-down
* vbp at vdd turns off the tail, m7 and m8. v1 goes to vss rather than vdd, because with inp at
* 0 v a high v1 would turn mp1 on backwards and feed the mirror. regular vt keeps the off
* leakage out of v1, vz, cz and out
xoff_v1 v1 pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoff_vz vz pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* out clamp, one finger of the gain network's ground switch
xclamp out pd vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cz is held a threshold below vdd rather than at vss, so that at wake-up cc shares its charge
* with m6's 10 pF gate and lifts v1 most of the way to its operating level. from vss, v1 had to
* be charged by the first stage alone while m7 drove out, and the output overshot by up to
* 19 %. three clamp fingers hold cz well above a junction drop below vss at entry
xoff_cz_0 cz pd vdd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoff_cz_1 cz pd vdd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xoff_cz_2 cz pd vdd vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends buffer_ota
