drc off
snap internal
cellname create bias_core
load bias_core

source [file join [file dirname [info script]] primitives.tcl]

set nfet nfet_01v8
set nlvt nfet_01v8_lvt
set plvt pfet_01v8_lvt
set pfet pfet_01v8

# nmos row, xm1 centred between the k = 4 units, dummies at both ends
set row {dl xm2a xm2b xm1 xm2c xm2d dr}
for {set i 0} {$i < 7} {incr i} {
    device [lindex $row $i] [expr {3.0 * $i}] 0 0 $nlvt w 4 l 2 nf 1 guard 0
}

# resistor, one snake of four 18.21 um fingers, 71.25 um as extracted
device xr 9 -7.2 90 res_high_po_1p41 w 1.41 l 18.21 nx 4 snake 1 guard 0

# pmos mirror, xm4 and xm3 in one orientation with a dummy at each end
set mirror {dpl xm4 xm3 dpr}
for {set i 0} {$i < 4} {incr i} {
    device [lindex $mirror $i] [expr {5.7 + 2.2 * $i}] 9.7 0 $plvt w 8 l 1 nf 1 guard 0
}

# nmos row buses
rect m2 -1.6 -1.6 29.0 -1.2
rect m2 0.1 -0.65 14.2 -0.25
rect m2 3.8 0.3 16.5 0.7
rect m2 2.0 2.075 16.0 2.475

# nmos gates, vbn bar with xm1's drain tied into it
rect m1 2.02 2.16 15.98 2.39
rect m1 10.03 1.9 10.26 2.2
via1 3.0 2.275
via1 15.0 2.275

# nmos sources and drains
foreach {x net} {-1.145 vss 1.145 vss 1.855 rtop 4.145 vbp 4.855 rtop 7.145 vbp 7.855 vss
                 10.855 rtop 13.145 vbp 13.855 rtop 16.145 vbp 16.855 vss 19.145 vss} {
    via1 $x [dict get {vss -1.4 rtop -0.45 vbp 0.5} $net]
}

# dummy gates to vss from their lower contacts
foreach x {0 18} {
    via1 $x -2.275
    rect m2 [expr {$x - 0.13}] -2.405 [expr {$x + 0.13}] -1.4
}

# resistor ends, rtop to the k units' sources and the lower end to vss
foreach y {-4.365 -10.035} {
    centred -0.365 $y 1.7 0.9
    sky130::mcon_draw
    centred -0.365 $y 1.8 0.7
    sky130::via1_draw
}
via2 0.3 -4.365
via2 0.3 -0.45
rect m3 0.1 -4.6 0.5 -0.25
via2 -1.0 -10.035
via2 -1.0 -1.4
rect m3 -1.2 -10.3 -0.8 -1.2

# mirror sources and dummies on the vdd bus
rect m2 4.9 9.5 18.3 9.9
foreach x {5.055 6.345 7.255 9.455 11.655 12.945} {
    via1 $x 9.7
}

# mirror gates, vbp bar over xm4 and xm3 with xm4's drain tied into it
rect m1 7.42 13.905 10.58 14.135
rect m1 8.43 13.6 8.66 13.95

# dummy gates capped onto their own sources and drains
foreach x {5.7 12.3} {
    rect m1 [expr {$x - 0.76}] 13.6 [expr {$x + 0.76}] 14.135
}

# vbp and vbn down from the mirror drains to the nmos row
via12 8.545 6.4
via2 8.545 0.5
rect m3 8.345 0.3 8.745 6.6
via12 10.745 6.4
via2 10.745 2.275
rect m3 10.545 2.075 10.945 6.6

# start-up detector and kick device, xst3 behind its power-down switch xst3s
# xst3s and the power-down devices are drawn with only the gate pad that they use, because a
# spare pad's metal 1 is under the minimum area. the generator then centres the device on what
# is left, so the origin sits 0.155 um (nmos) or 0.18 um (pmos) off the diffusion's centre
device xst3s 20.1 0.655 0 $nfet w 1 l 0.15 nf 1 guard 0 botc 0
device xst3 22.0 0.5 0 $nfet w 1 l 1 nf 1 guard 0
device xst2 26.85 0 0 $nlvt w 1.5 l 1.5 nf 1 guard 0

# start-up pull-up, four in series from a (top) to d
set stack {xst1a xst1b xst1c xst1d}
for {set i 0} {$i < 4} {incr i} {
    device [lindex $stack $i] 9 [expr {20.1 - 1.6 * $i}] 0 $pfet w 0.42 l 16 nf 1 guard 0 \
        polycov 50 viagate 50
}

# vbp and vbn buses out to the switch, detector and kick device
rect m2 16.5 0.3 20.01 0.7
rect m2 16.0 2.075 27.0 2.475

# xst3s, drain on vbp, gate up to pdb, source across to xst3 on st
via1 19.88 0.5
via12 20.1 1.275
rect m3 19.9 1.275 20.3 7.0
via2 20.1 7.0
rect m1 20.32 0.385 21.355 0.615

# xst3, source up to vbn
via1 22.645 0.7
rect m2 22.515 0.52 22.775 2.475

# xst2, gate up to vbn, source down to vss
via1 26.85 1.025
rect m2 26.72 1.025 26.98 2.475
via1 25.955 0
rect m2 25.825 -1.4 26.085 0

# kick, from xst2's drain and xst3's gate up to the end of the pull-up
via12 22.0 -0.275
via12 27.745 0
rect m3 21.8 -0.45 27.945 -0.1
rect m3 27.545 -0.45 27.945 15.5
via12 17.145 15.3
rect m3 16.945 15.1 27.945 15.5

# pull-up chain, a's right end on vdd and d's right end on kick
rect m1 0.74 18.5 0.97 20.1
rect m1 17.03 16.9 17.26 18.5
rect m1 0.74 15.3 0.97 16.9
rect m1 17.03 20.0 18.3 20.2

# pull-up gates to vss
for {set i 0} {$i < 4} {incr i} {
    via1 9 [expr {20.63 - 1.6 * $i}]
}
rect m2 8.87 15.7 9.13 22.8
via1 9 22.8

# power-down pmos in the n-well, nmos beside it, every top gate pad at y = 8.07
device xoff_p 14.7 7.02 0 $pfet w 1.1 l 0.15 nf 1 guard 0 topc 0
device xpdi_p 16.9 7.38 0 $pfet w 1.1 l 0.15 nf 1 guard 0 botc 0
device xpdi_n 20.2 7.7 0 $nfet w 0.5 l 0.15 nf 1 guard 0 botc 0
device xoff_n 22.4 7.7 0 $nfet w 0.5 l 0.15 nf 1 guard 0 botc 0

# pmos sources to vdd, xoff_p's through the mirror's right dummy
rect m1 12.945 7.085 14.48 7.315
rect m1 17.12 7.085 18.3 7.315

# nmos sources joined and down to the tap bar
rect m1 20.42 7.43 22.18 7.66
rect m1 21.185 3.4 21.415 7.66

# pd bar over the inverter's and xoff_n's gates
foreach x {16.9 20.2 22.4} {
    via1 $x 8.07
}
rect m2 16.16 7.94 22.53 8.2

# pdb from the inverter's drains to xoff_p's lower gate pad
via1 16.68 7.0
via1 19.98 7.545
via1 14.7 6.33
rect m2 14.57 6.15 14.83 7.13
rect m2 14.57 6.87 20.11 7.13
rect m2 19.85 6.87 20.11 7.545

# xoff_n's drain down to the vbn bus
via1 22.62 7.545
rect m2 16.0 2.075 22.75 2.475
rect m2 22.49 2.275 22.75 7.545

# xoff_p's drain onto the vbp trunk, which runs from the nmos row's vbp bus to the top edge
via1 14.92 7.5
rect m2 14.79 7.37 15.5 7.63
via2 15.5 7.5
via2 15.5 0.5
rect m3 15.3 0.5 15.7 23.0

# pd from the top edge
via2 16.3 8.07
rect m3 16.1 8.07 16.5 23.0

# n-well and its vdd tap ring
box -0.3um 4.6um 18.3um 21.6um
box grow c 0.4um
paint nwell
ring nsd nsc -0.3 4.6 18.3 21.6
via1 18.3 9.7

# substrate tap ring at vss, with a bar between the nmos row and the n-well
ring psd psc -2.4 -12.0 29.0 22.8
band psd psc -2.4 3.4 29.0 3.4
via1 29.0 -1.4

# ports, vbp and pd on the top edge toward the buffer
pin vbp m3 15.3 22.6 15.7 23.0
pin pd m3 16.1 22.6 16.5 23.0
pin vdd m1 18.1 4.6 18.5 21.6
pin vss m1 28.8 -12.0 29.2 22.8

select top cell
gds write bias_core
quit -noprompt
