snap internal
drc off
load ladder_switch -silent

source [file join [file dirname [info script]] primitives.tcl]

# the column mirrors every other copy top to bottom, so that the rails, wells and taps of
# neighbours merge. vref and the pins keep their x in both orientations
set width 15.3
set height 9.2

# logic rows
# nmos diffusions end at one top edge and pmos at one bottom edge, with the gate pads facing
# each other across the gap. a pad-side-only generator cell sits off its origin by the offsets
set n_top 4.8
set p_bottom 6.14
set n_offset 0.155
set p_offset 0.18
set pitch 1.5
set x0 0.9

proc column {k} {
    global x0 pitch
    expr {$x0 + ($k - 1) * $pitch}
}

proc nmos {name k w} {
    global n_top n_offset
    device $name [column $k] [expr {$n_top - $w / 2.0 + $n_offset}] 0 nfet_01v8 w $w l 0.15 nf 1 guard 0 botc 0
}

proc pmos {name k w} {
    global p_bottom p_offset
    device $name [column $k] [expr {$p_bottom + $w / 2.0 - $p_offset}] 0 pfet_01v8 w $w l 0.15 nf 1 guard 0 topc 0
}

# inverter, then the dn gate and the up gate, each a nor of its input and the other output
nmos xmni 1 0.5
pmos xmpi 1 1
nmos xmnd1 2 1
pmos xmpd1 2 2
nmos xmnd2 3 4
pmos xmpd2 3 2
nmos xmnu2 4 4
pmos xmpu2 4 2
nmos xmnu1 5 1
pmos xmpu1 5 2

# every column's two gates joined in poly across the gap, and in m1 too where no wire runs
# along the gap. the pads left on their own are widened to the minimum m1 area
for {set k 1} {$k <= 5} {incr k} {
    vbar poly [column $k] 5.2 5.7 0.15
}
foreach k {1 2 3} {
    vbar m1 [column $k] 4.96 5.935 0.29
}
hbar m1 [expr {[column 4] - 0.2}] [expr {[column 4] + 0.2}] 5.82 0.23
hbar m1 [expr {[column 5] - 0.2}] [expr {[column 5] + 0.2}] 5.075 0.23

proc left {k} {expr {[column $k] - 0.22}}
proc right {k} {expr {[column $k] + 0.22}}

# sources to the rails
foreach {k side bottom} {1 left 4.3 2 left 3.8 3 right 0.8 4 left 0.8 5 right 3.8} {
    vbar m1 [$side $k] 0.3 $bottom 0.23
}
foreach {k side top} {1 left 7.14 2 left 8.14 5 right 8.14} {
    vbar m1 [$side $k] $top 8.8 0.23
}

# series nodes pd and pu, and the parallel drains of dn and up
hbar m1 [right 2] [left 3] 7.6 0.23
hbar m1 [right 4] [left 5] 7.6 0.23
hbar m1 [right 2] [left 3] 4.3 0.23
hbar m1 [right 4] [left 5] 4.3 0.23

# d to both input gates
hbar m1 0 [expr {[column 2] + 0.145}] 5.075 0.23
via1 0.25 5.075

# db from the inverter over to the up gate's input
via1 [right 1] 4.55
via1 [right 1] 6.64
vbar m2 [right 1] 4.55 7.4 0.26
via2 [right 1] 7.4
hbar m3 [right 1] [expr {[column 5] + 0.2}] 7.4 0.4
vbar m3 [column 5] 5.82 7.6 0.4
via12 [column 5] 5.82

# dn, pmos drain down to the nmos drains, then out along the gap to the dn switch and the
# pmos gate of the up side
set x_dn 4.65
via1 [right 3] 6.4
hbar m2 [right 3] $x_dn 6.4 0.26
vbar m2 $x_dn 4.3 6.4 0.26
hbar m2 [left 3] $x_dn 4.3 0.26
via1 [left 3] 4.3
via1 $x_dn 5.45
rect m1 [expr {[column 4] - 0.145}] 5.19 [expr {[column 4] + 0.145}] 5.34

# up, crossing dn on metal 3, and out over the switches along their top gate bar
via12 [left 4] 6.6
vbar m3 [left 4] 4.1 6.6 0.4
hbar m3 [left 4] 6.15 4.3 0.4
via12 6.15 4.3
via12 [column 3] 5.82
hbar m3 [column 3] [left 4] 5.82 0.4
set x_up 7.75
hbar m2 [left 4] $x_up 6.6 0.26
vbar m2 $x_up 6.6 8.075 0.26

# switches in 6.5 um fingers, two for dn and four for up
set y_sw 4.55
set x_dn_sw 9.8
set x_up_sw 12.9
set nf_dn 2
set nf_up 4
device xmdn $x_dn_sw $y_sw 0 nfet_01v8_lvt w 6.5 l 0.15 nf $nf_dn guard 0
device xmup $x_up_sw $y_sw 0 nfet_01v8_lvt w 6.5 l 0.15 nf $nf_up guard 0

proc strip {x nf k} {
    expr {$x + ($k - $nf / 2.0) * 0.48}
}

# gate pads alternate bottom and top from the first finger. an m1 bar runs over each side's
# pads, and the two bars close on the left into a c
proc gate_c {x nf y_top y_bottom} {
    set x_bar [expr {[strip $x $nf 0] - 0.44}]
    set top_end [expr {[strip $x $nf [expr {$nf - ($nf % 2 == 0 ? 1 : 2)}]] + 0.24 + 0.145}]
    set bottom_end [expr {[strip $x $nf [expr {$nf - ($nf % 2 == 0 ? 2 : 1)}]] + 0.24 + 0.145}]
    hbar m1 [expr {$x_bar - 0.115}] $top_end $y_top 0.23
    hbar m1 [expr {$x_bar - 0.115}] $bottom_end $y_bottom 0.23
    vbar m1 $x_bar [expr {$y_bottom - 0.115}] [expr {$y_top + 0.115}] 0.23
    return $x_bar
}
set pad_top [expr {$y_sw + 3.25 + 0.275}]
set pad_bottom [expr {$y_sw - 3.25 - 0.275}]
set c_dn [gate_c $x_dn_sw $nf_dn $pad_top $pad_bottom]
set c_up [gate_c $x_up_sw $nf_up $pad_top $pad_bottom]

hbar m1 $x_dn $c_dn 5.44 0.2
hbar m2 $x_up $c_up $pad_top 0.26
via1 $c_up $pad_top

# m2 bars across the strips, source and leg rows in turn, with a via on every strip of the
# bar's net. the 19 licon contacts of a strip dominate the series resistance
set levels {}
for {set j 0} {$j <= 10} {incr j} {
    lappend levels [expr {$y_sw - 3.0 + 0.6 * $j}]
}
set x_vss 8.4
set x_leg 15.0
for {set j 0} {$j <= 10} {incr j} {
    set y [lindex $levels $j]
    if {$j % 2 == 0} {
        hbar m2 [expr {$x_vss - 0.3}] [expr {[strip $x_dn_sw $nf_dn $nf_dn] + 0.13}] $y 0.4
        for {set k 0} {$k <= $nf_dn} {incr k 2} {
            via1 [strip $x_dn_sw $nf_dn $k] $y
        }
        hbar m2 [expr {[strip $x_up_sw $nf_up 0] - 0.16}] [expr {[strip $x_up_sw $nf_up $nf_up] + 0.16}] $y 0.4
        for {set k 0} {$k <= $nf_up} {incr k 2} {
            via12 [strip $x_up_sw $nf_up $k] $y
        }
    } else {
        hbar m2 [expr {[strip $x_dn_sw $nf_dn 1] - 0.13}] $width $y 0.4
        for {set k 1} {$k <= $nf_dn} {incr k 2} {
            via1 [strip $x_dn_sw $nf_dn $k] $y
        }
        for {set k 1} {$k <= $nf_up} {incr k 2} {
            via1 [strip $x_up_sw $nf_up $k] $y
        }
    }
}

# vss spine down to the rail
vbar m2 $x_vss 0 [expr {[lindex $levels end] + 0.2}] 0.6
rect m2 [expr {$x_vss - 0.3}] 0 10.6 0.48
for {set x 8.3} {$x < 10.6} {set x [expr {$x + 0.4}]} {
    via1 $x 0.24
}

# wells and taps
rect nwell 0 5.5 8.0 $height
rect nwell 0 8.3 $width $height
band nsd nsc 0.4 [expr {$height - 0.385}] [expr {$width - 0.4}] [expr {$height - 0.385}]
band psd psc 0.33 0.205 [expr {$width - 0.33}] 0.205

# the tap's li runs out to the bottom edge, where it merges with the mirrored neighbour's
rect li 0.165 0 [expr {$width - 0.165}] 0.205

# labels for probes
box [um [expr {$c_up - 0.1}]] [um 4.0] [um [expr {$c_up + 0.1}]] [um 4.2]
label up c m1
box [um [expr {$c_dn - 0.1}]] [um 4.0] [um [expr {$c_dn + 0.1}]] [um 4.2]
label dn c m1

# ports, leg as a spine on the right edge and vref as a strap over the up switch
set leg_low [expr {[lindex $levels 1] - 0.2}]
set leg_high [expr {[lindex $levels 9] + 0.2}]
set vref_left [expr {[strip $x_up_sw $nf_up 0] - 0.2}]
set vref_right [expr {[strip $x_up_sw $nf_up $nf_up] + 0.2}]
pin d m2 0 4.93 0.5 5.22
pin leg m2 [expr {$x_leg - 0.3}] $leg_low $width $leg_high
pin vref m3 $vref_left 0 $vref_right $height
pin vdd m1 0 [expr {$height - 0.6}] $width $height
pin vss m1 0 0 $width 0.48

select top cell
gds write ladder_switch
quit -noprompt
