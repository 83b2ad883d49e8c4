snap internal
drc off
load r2r_ladder -silent

source [file join [file dirname [info script]] primitives.tcl]
source [file join [file dirname [info script]] r2r_order.tcl]

# unit lengths, as in the schematic
array set length {
    xrt0 311 xrt1 311
    xr0a 311 xr0b 311 xr1a 311 xr1b 311 xr2a 311 xr2b 311 xr3a 311 xr3b 311
    xr4a 311 xr4b 311 xr5a 311 xr5b 311 xr6a 311 xr6b 311 xr7a 311 xr7b 311
    xs0 311 xs1 311 xs2 311 xs3 311 xs4 311 xs5 311 xs6 311
    xdummy0 311 xdummy1 311
}

# net at each unit's top and bottom head. the series chain alternates between the two
# channels, so odd bits have their leg ends at the top
array set ends {
    xrt0 {mt n0} xrt1 {mt term}
    xr0a {m0 n0} xr0b {m0 leg0} xr1a {n1 m1} xr1b {leg1 m1}
    xr2a {m2 n2} xr2b {m2 leg2} xr3a {n3 m3} xr3b {leg3 m3}
    xr4a {m4 n4} xr4b {m4 leg4} xr5a {n5 m5} xr5b {leg5 m5}
    xr6a {m6 n6} xr6b {m6 leg6} xr7a {lad m7} xr7b {leg7 m7}
    xs0 {n1 n0} xs1 {n1 n2} xs2 {n3 n2} xs3 {n3 n4}
    xs4 {n5 n4} xs5 {n5 n6} xs6 {lad n6}
}

# tracks from the array outwards
set tracks(top) {n1 n3 n5 lad mt m0 m2 m4 m6 leg7 leg5 leg3 leg1}
set tracks(bottom) {n0 n2 n4 n6 m1 m3 m5 m7 term leg6 leg4 leg2 leg0}
set leaving_left {leg0 leg1 leg2 leg3 leg4 leg5 leg6 leg7 term}
set leaving_right {lad}

# the pitch keeps the rpm of neighbouring units 0.84 um apart
set pitch 2.7
set first_track 3.2
set track_pitch 0.8
set ring_gap 2.0
set slots [concat xdummy0 $ladder_order xdummy1]
set last [expr {[llength $slots] - 1}]

set longest 0
foreach name $slots {
    set longest [expr {max($longest, $length($name))}]
}
set reach [expr {$longest / 2.0}]
set count [llength $tracks(top)]
set outer [expr {$reach + $first_track + ($count - 1) * $track_pitch}]
set ring_y [expr {$outer + $ring_gap}]
set ring_left -3.0
set ring_right [expr {$last * $pitch + 3.0}]
set edge_left [expr {$ring_left - 1.5}]
set edge_right [expr {$ring_right + 1.5}]

proc track_y {side net} {
    global tracks reach first_track track_pitch
    set offset [expr {$reach + $first_track + [lsearch -exact $tracks($side) $net] * $track_pitch}]
    expr {$side eq "top" ? $offset : -$offset}
}

# units, one orientation, dummies at both ends
for {set slot 0} {$slot <= $last} {incr slot} {
    set name [lindex $slots $slot]
    device $name [expr {$slot * $pitch}] 0 0 res_high_po_1p41 w 1.41 l $length($name) nx 1 guard 0
}

# every head gets the same stub across its whole channel, so that the heads stay alike
for {set slot 0} {$slot <= $last} {incr slot} {
    set name [lindex $slots $slot]
    set x [expr {$slot * $pitch}]
    set y [expr {$length($name) / 2.0}]
    rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$outer + 0.3}]
    rect m1 [expr {$x - 0.2}] [expr {-$outer - 0.3}] [expr {$x + 0.2}] [expr {-$y}]
    set column($name) $x
}

# dummies to the ring at both ends
foreach name {xdummy0 xdummy1} {
    set x $column($name)
    rect m1 [expr {$x - 0.2}] $outer [expr {$x + 0.2}] $ring_y
    rect m1 [expr {$x - 0.2}] [expr {-$ring_y}] [expr {$x + 0.2}] [expr {-$outer}]
}

# vias onto the tracks
foreach name $ladder_order {
    lassign $ends($name) upper lower
    via1 $column($name) [track_y top $upper]
    via1 $column($name) [track_y bottom $lower]
    lappend xs(top,$upper) $column($name)
    lappend xs(bottom,$lower) $column($name)
}

# tracks, out to the pins on the edges that face the switches and the buffer
foreach side {top bottom} {
    foreach net $tracks($side) {
        set y [track_y $side $net]
        set along [lsort -real $xs($side,$net)]
        set x1 [expr {$net in $leaving_left ? $edge_left : [lindex $along 0] - 0.2}]
        set x2 [expr {$net in $leaving_right ? $edge_right : [lindex $along end] + 0.2}]
        rect m2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        if {$net in $leaving_left} {
            pin $net m2 $x1 [expr {$y - 0.2}] [expr {$x1 + 0.6}] [expr {$y + 0.2}]
        } elseif {$net in $leaving_right} {
            pin $net m2 [expr {$x2 - 0.6}] [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        } else {
            label $net c m2
        }
    }
}

# substrate tap ring at vss
ring psd psc $ring_left [expr {-$ring_y}] $ring_right $ring_y
pin vss m1 [expr {$ring_left - 0.2}] [expr {-$ring_y}] [expr {$ring_left + 0.2}] $ring_y

select top cell
gds write r2r_ladder
quit -noprompt
