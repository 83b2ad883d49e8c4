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

# start-up detector and kick device
device xst3 21.6 0.5 0 $nfet w 1 l 1 nf 1 guard 0
device xst2 26.85 0 0 $nlvt w 1.5 l 1.5 nf 1 guard 0

# start-up pull-up, four in series from a (top) to d
set stack {xst1a xst1b xst1c xst1d}
for {set i 0} {$i < 4} {incr i} {
    device [lindex $stack $i] 9 [expr {20.1 - 1.6 * $i}] 0 $pfet w 0.42 l 16 nf 1 guard 0 \
        polycov 50 viagate 50
}

# vbp and vbn buses out to the detector and kick device
rect m2 16.5 0.3 21.15 0.7
rect m2 16.0 2.075 27.0 2.475

# xst3, drain on vbp, source up to vbn
via1 20.955 0.5
via1 22.245 0.7
rect m2 22.115 0.52 22.375 2.475

# xst2, gate up to vbn, source down to vss
via1 26.85 1.025
rect m2 26.72 1.025 26.98 2.475
via1 25.955 0
rect m2 25.825 -1.4 26.085 0

# kick, from xst2's drain and xst3's gate up to the end of the pull-up
via12 21.6 -0.275
via12 27.745 0
rect m3 21.4 -0.45 27.945 -0.1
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

# ports
pin vbp m3 8.345 2.8 8.745 3.2
pin vdd m1 18.1 4.6 18.5 21.6
pin vss m1 28.8 -12.0 29.2 22.8

select top cell
gds write bias_core
quit -noprompt
