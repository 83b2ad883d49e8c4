snap internal
drc off
load buffer_ota -silent

source [file join [file dirname [info script]] primitives.tcl]

proc hwire {x1 x2 y} {
    hbar m2 $x1 $x2 $y 0.36 0.13
}

proc vwire {x y1 y2} {
    vbar m3 $x $y1 $y2 0.4 0.2
}

# device placement
proc place {name type w l nf x y} {
    global dev
    device $name $x $y 0 $type w $w l $l nf $nf guard 0
    # gate pads sit 0.32 um beyond a pmos diffusion and 0.275 um beyond an nmos one
    set gap [expr {[string match p* $type] ? 0.32 : 0.275}]
    set dev($name) [list $x $y $w $l $nf [expr {$l + 0.29}] $gap]
}

proc strip {name k} {
    global dev
    lassign $dev($name) x y w l nf pitch
    expr {$x + ($k - $nf / 2.0) * $pitch}
}

proc finger {name i} {
    global dev
    lassign $dev($name) x y w l nf pitch
    expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}
}

proc pad_y {name side} {
    global dev
    lassign $dev($name) x y w l nf pitch gap
    set offset [expr {$w / 2.0 + $gap}]
    expr {$side eq "top" ? $y + $offset : $y - $offset}
}

# gate pad of finger i tied to strip k below the device
proc tie {name i k} {
    global dev
    lassign $dev($name) x y w l nf pitch
    set xs [strip $name $k]
    set xf [finger $name $i]
    set yp [pad_y $name bottom]
    set half [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {min($xs - 0.115, $xf - $half)}] [expr {$yp - 0.115}] [expr {max($xs + 0.115, $xf + $half)}] [expr {$yp + 0.115}]
    rect m1 [expr {$xs - 0.115}] [expr {$yp - 0.115}] [expr {$xs + 0.115}] [expr {$y - $w / 2.0 + 0.1}]
}

# one row: a via on every strip whose net has a track, a track per net, and
# gates tied to a neighbouring strip of their own net where the finger beyond it
# shares the gate, or brought to a pad via
proc row {name strips gates tracks gate_sides} {
    global dev ends
    lassign $dev($name) x y w l nf pitch
    foreach net [dict keys $tracks] {
        set ends($name,$net) {}
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $strips $k]
        if {[dict exists $tracks $net]} {
            set xs [strip $name $k]
            via1 $xs [expr {$y + [dict get $tracks $net]}]
            lappend ends($name,$net) $xs
        }
    }
    foreach net [dict keys $tracks] {
        set xs [lsort -real $ends($name,$net)]
        hwire [lindex $xs 0] [lindex $xs end] [expr {$y + [dict get $tracks $net]}]
    }
    for {set i 0} {$i < $nf} {incr i} {
        set net [lindex $gates $i]
        set left [expr {$net eq [lindex $strips $i] && ($i == 0 || $net eq [lindex $gates [expr {$i - 1}]])}]
        set right [expr {$net eq [lindex $strips [expr {$i + 1}]] && ($i == $nf - 1 || $net eq [lindex $gates [expr {$i + 1}]])}]
        if {$left} {
            tie $name $i $i
        } elseif {$right} {
            tie $name $i [expr {$i + 1}]
        } elseif {[dict get $gate_sides $net] ne "bar"} {
            set side [dict get $gate_sides $net]
            set xf [finger $name $i]
            via1 $xf [pad_y $name $side]
            lappend ends($name,gate_$net) $xf
        }
    }
}

# m2 bar over the gate vias of one net
proc gate_bar {name net} {
    global ends
    set xs [lsort -real $ends($name,gate_$net)]
    list [lindex $xs 0] [lindex $xs end]
}

# m1 rail over the top gate pads of every finger but the dummies
proc gate_rail {name} {
    global dev
    lassign $dev($name) x y w l nf
    set yp [pad_y $name top]
    set half [expr {($l - 0.04) / 2.0}]
    rect m1 [expr {[finger $name 1] - $half}] [expr {$yp - 0.115}] [expr {[finger $name [expr {$nf - 2}]] + $half}] [expr {$yp + 0.115}]
}

# strips and gates of a row from its drain sequence
# every drain strip serves the two fingers beside it, sources sit between
proc chain {drains source {end ""}} {
    set strips [list $source $source]
    foreach drain $drains {
        lappend strips $drain $source
    }
    if {$end ne ""} {
        lappend strips $end $end
    } else {
        lappend strips $source
    }
    return $strips
}

proc chain_gates {strips gate_of} {
    set gates {}
    set last [expr {[llength $strips] - 2}]
    for {set i 0} {$i <= $last} {incr i} {
        set left [lindex $strips $i]
        set right [lindex $strips [expr {$i + 1}]]
        if {$i == 0} {
            lappend gates $left
        } elseif {$i == $last} {
            lappend gates $right
        } elseif {[dict exists $gate_of $left]} {
            lappend gates [dict get $gate_of $left]
        } else {
            lappend gates [dict get $gate_of $right]
        }
    }
    return $gates
}

# floorplan
set y_a 2.0
set y_b -9.5
set y_c {-22.5 -30.4}
set y_d {-39.8 -47.7 -55.6 -65.0 -72.9 -80.8}
set y_tap {-35.1 -60.3}
set y_e -87.2
set ring_x 27.5
set nwell_top 7.7
set nwell_bottom -16.2
set psub_top -18.0
set psub_bottom -90.1
set y_cap -104.8
set edge 33.8

array set trunk {v1 -29.0 va -30.2 vz -31.4 vbp -32.6 out 29.0 tail 30.2 d2 31.4}

# pmos current sources in 8/1 fingers, the unit of the bias core's diode
# xm7 and the tail share a centroid, xm8's single finger ends the row
set drains_a {out out tail out tail out out}
set strips_a [chain $drains_a vdd vz]
set gates_a [chain_gates $strips_a {out vbp tail vbp vz vbp}]
place sources pfet_01v8_lvt 8 1 [expr {[llength $strips_a] - 1}] 0 $y_a
row sources $strips_a $gates_a {vdd 2.4 out 0.8 vz -0.8 tail -2.4} {vbp bar}

# input pair, common centroid
set drains_b {v1 d2 d2 v1 d2 v1 v1 d2}
set strips_b [chain $drains_b tail]
set gates_b [chain_gates $strips_b {v1 inp d2 inn}]
place pair pfet_01v8_lvt 10 2 [expr {[llength $strips_b] - 1}] 0 $y_b
row pair $strips_b $gates_b {tail 3.0 v1 0.0 d2 -3.0} {inp top inn bottom}

# nmos mirror in two rows, ABBA over BAAB
set drains_c {
    {d2 v1 v1 d2 d2 v1 v1 d2 d2 v1 v1 d2 d2 v1 v1 d2}
    {v1 d2 d2 v1 v1 d2 d2 v1 v1 d2 d2 v1 v1 d2 d2 v1}
}
set index 0
foreach drains $drains_c y $y_c {
    set name mirror[incr index]
    set strips [chain $drains vss]
    set gates [chain_gates $strips {d2 d2 v1 d2}]
    place $name nfet_01v8_lvt 6 1.25 [expr {[llength $strips] - 1}] 0 $y
    row $name $strips $gates {d2 1.8 vss 0.0 v1 -1.8} {d2 bar}
}

# second stage, with the replica xm11 among its fingers
# xm11 takes two drains a row, one in the shorter fourth row, symmetric about the row's middle
set drains_d {
    {out out out out out va out out out out out out out out out out va out out out out out}
    {out out va out out out out out out out out out out out out out out out out va out out}
    {out out out out out va out out out out out out out out out out va out out out out out}
    {out out out out out out out out out out va out out out out out out out out out out}
    {out out va out out out out out out out out out out out out out out out out va out out}
    {out out out out out va out out out out out out out out out out va out out out out out}
}
set index 0
foreach drains $drains_d y $y_d {
    set name stage[incr index]
    set strips [chain $drains vss]
    set gates [chain_gates $strips {out v1 va va}]
    place $name nfet_01v8_lvt 6 0.75 [expr {[llength $strips] - 1}] 0 $y
    row $name $strips $gates {vss 1.8 va 0.0 out -1.8} {v1 top}
}
set stages {stage1 stage2 stage3 stage4 stage5 stage6}

# nulling device and replica diode
place m10 nfet_01v8_lvt 0.42 1 1 -20.0 $y_e
place mz nfet_01v8_lvt 2.5 1 1 -16.5 $y_e
row m10 {va vz} {vz} {} {}
row mz {v1 cz} {vz} {} {vz top}

# compensation capacitor, two halves
device cc 0 $y_cap 0 cap_mim_m3_1 w 25 l 25 nx 2 ny 1

# wells and taps
rect nwell [expr {-$ring_x - 0.6}] [expr {$nwell_bottom - 0.6}] [expr {$ring_x + 0.6}] [expr {$nwell_top + 0.6}]
ring nsd nsc [expr {-$ring_x}] $nwell_bottom $ring_x $nwell_top
ring psd psc [expr {-$ring_x}] $psub_bottom $ring_x $psub_top

# substrate taps below the mirror and across the second stage, for latch-up spacing
foreach y $y_tap {
    band psd psc [expr {-$ring_x}] $y $ring_x $y
}

# supplies to the rings
foreach name [list sources mirror1 mirror2 {*}$stages] offset {2.4 0.0 0.0 1.8 1.8 1.8 1.8 1.8 1.8} {
    lassign $dev($name) x y
    set y [expr {$y + $offset}]
    hwire -$ring_x $ring_x $y
    via1 -$ring_x $y
    via1 $ring_x $y
}

# tracks and gate bars to the trunks
proc strap {x y net} {
    global trunk taps
    hwire $x $trunk($net) $y
    via2 $trunk($net) $y
    lappend taps($net) $y
}

proc to_trunk {name net offset} {
    global dev ends trunk
    lassign $dev($name) x y
    set xs $ends($name,$net)
    set x [expr {$trunk($net) < 0 ? [tcl::mathfunc::min {*}$xs] : [tcl::mathfunc::max {*}$xs]}]
    strap $x [expr {$y + $offset}] $net
}

to_trunk sources out 0.8
to_trunk sources vz -0.8
to_trunk sources tail -2.4
to_trunk pair tail 3.0
to_trunk pair v1 0.0
to_trunk pair d2 -3.0
foreach name {mirror1 mirror2} {
    to_trunk $name v1 -1.8
    to_trunk $name d2 1.8
}
foreach name $stages {
    to_trunk $name out -1.8
    to_trunk $name va 0.0
    lassign [gate_bar $name v1] x1 x2
    strap $x2 [pad_y $name top] v1
}

# bias gates
gate_rail sources
set yp [pad_y sources top]
via1 [finger sources 1] $yp
strap [finger sources 1] $yp vbp

# mirror gates to the diode drains
foreach name {mirror1 mirror2} {
    gate_rail $name
    set xg [finger $name [expr {[lindex $dev($name) 4] - 2}]]
    set yp [pad_y $name top]
    via1 $xg $yp
    strap $xg $yp d2
}

# input gates
lassign [gate_bar pair inp] x1 x2
hwire -$edge $x2 [pad_y pair top]
lassign [gate_bar pair inn] x1 x2
hwire $x1 $edge [pad_y pair bottom]

# replica diode
lassign $dev(m10) x y
via1 [strip m10 0] $y
strap [strip m10 0] $y va
via1 [strip m10 1] $y
set y_vz [expr {$y + 1.6}]
rect m2 [expr {[strip m10 1] - 0.13}] $y [expr {[strip m10 1] + 0.13}] $y_vz
strap [strip m10 1] $y_vz vz

# nulling device
set yg [pad_y mz top]
set yz [expr {$yg + 0.9}]
rect m2 [expr {[finger mz 0] - 0.13}] $yg [expr {[finger mz 0] + 0.13}] $yz
strap [finger mz 0] $yz vz

set ys [expr {$y - 0.8}]
via1 [strip mz 0] $ys
strap [strip mz 0] $ys v1

set xc [strip mz 1]
via1 $xc [expr {$y + 0.6}]
rect m2 [expr {$xc - 0.13}] [expr {$y - 0.6}] [expr {$xc + 0.13}] [expr {$y + 0.6}]
via2 $xc [expr {$y - 0.6}]
vwire $xc [expr {$y - 0.6}] [expr {$y_cap + 12.2}]

# trunks
set y_bus [expr {$y_cap + 13.6}]
lappend taps(out) $y_bus
lappend taps(vbp) $y_e
foreach net [array names taps] {
    vwire $trunk($net) [tcl::mathfunc::min {*}$taps($net)] [tcl::mathfunc::max {*}$taps($net)]
}
via3 $trunk(out) $y_bus

# capacitor plates: bottoms joined across the gap, tops brought up to the out bus
rect m3 -1.0 [expr {$y_cap - 5.0}] 1.0 [expr {$y_cap + 5.0}]
foreach x {-14.0 14.0} {
    rect m4 [expr {$x - 1.0}] [expr {$y_cap + 11.0}] [expr {$x + 1.0}] [expr {$y_bus + 0.25}]
}
rect m4 -15.0 [expr {$y_bus - 0.25}] [expr {$trunk(out) + 0.2}] [expr {$y_bus + 0.25}]

# power-down switches
# one pd trunk feeds every gate, below the straps of the replica and mz, out to the bias
# core's edge
set y_pd [expr {$y_e - 1.6}]
set clamp_fingers 1
set cz_fingers [expr {3 * $clamp_fingers}]

proc pd_via {x y half} {
    global y_pd
    rect m1 [expr {$x - $half}] [expr {min($y, $y_pd) - 0.13}] [expr {$x + $half}] [expr {max($y, $y_pd)}]
    via1 $x $y_pd
}

# v1 and vz pull-downs beside the replica, sources to the ring on their left
# their drains sit under the v1 and vz straps, which pass over them
set x_off -25.5
foreach name {off_vz off_v1} y [list $y_vz $ys] {
    place $name nfet_01v8 0.5 0.15 1 $x_off $y
    rect m1 [expr {-$ring_x}] [expr {$y - 0.115}] [strip $name 0] [expr {$y + 0.115}]
    via1 [strip $name 1] $y
}
rect m1 [expr {$x_off - 0.145}] [pad_y off_v1 top] [expr {$x_off + 0.145}] [pad_y off_vz bottom]
pd_via $x_off [pad_y off_v1 bottom] 0.145

# off_vz's top gate pad is unused, so it is grown to the minimum metal area
set yp [pad_y off_vz top]
rect m1 [expr {$x_off - 0.145}] [expr {$yp - 0.115}] [expr {$x_off + 0.145}] [expr {$yp + 0.185}]

# clamp and cz switch fingers on their sides, drain strip up on the track at y_e and source
# strip down to y_source
# with its one gate pad the generator's cell is centred 0.155 um off the diffusion
proc power_switch {name x y_source} {
    global y_e
    set y [expr {$y_e - 0.22}]
    device $name [expr {$x + 0.155}] $y 90 nfet_01v8 w 2.5 l 0.15 nf 1 guard 0 botc 0
    rect m1 [expr {$x - 1.15}] $y_source [expr {$x + 1.15}] [expr {$y - 0.22}]
    foreach dx {-1.0 0 1.0} {
        via1 [expr {$x + $dx}] $y_e
    }
    pd_via [expr {$x + 1.525}] $y 0.115
}

# cz switch next to mz's cz strap, then the clamp
set pitch 3.5
set x_cz -13.5
set x_clamp [expr {$x_cz + $pitch * $cz_fingers}]
set x_end [expr {$x_clamp + $pitch * ($clamp_fingers - 1)}]
set y_vdd [expr {$y_pd - 0.6}]
for {set i 0} {$i < $cz_fingers} {incr i} {
    set x [expr {$x_cz + $pitch * $i}]
    power_switch off_cz$i $x [expr {$y_vdd - 0.2}]
    foreach dx {-1.0 0 1.0} {
        via1 [expr {$x + $dx}] $y_vdd
    }
}
for {set i 0} {$i < $clamp_fingers} {incr i} {
    power_switch clamp$i [expr {$x_clamp + $pitch * $i}] $psub_bottom
}
hwire $xc [expr {$x_clamp - $pitch + 1.0}] $y_e
hwire [expr {$x_clamp - 1.0}] [expr {$x_end + 1.0}] $y_e
hwire -$edge [expr {$x_end + 1.525}] $y_pd

# cz switch sources to vdd
# their strips stop short of the vss ring and a metal 2 strap below the pd trunk joins them
# a metal 3 column over the middle finger takes the strap up to the n-well ring, and no other
# metal 3 lies in its path
set x_vdd [expr {$x_cz + $pitch * ($cz_fingers - 1) / 2.0}]
hwire [expr {$x_cz - 1.0}] [expr {$x_clamp - $pitch + 1.0}] $y_vdd
via2 $x_vdd $y_vdd
vwire $x_vdd $y_vdd $nwell_top
via12 $x_vdd $nwell_top

# clamp drains to the out bus
# metal 3 stays up here, clear of the capacitor, and metal 4 comes down to the bus
via2 $x_clamp $y_e
via3 $x_clamp $y_e
rect m3 [expr {$x_clamp - 0.3}] [expr {$y_e - 0.3}] [expr {$x_clamp + 0.3}] [expr {$y_e + 0.3}]
rect m4 [expr {$x_clamp - 0.3}] [expr {$y_bus - 0.25}] [expr {$x_clamp + 0.3}] [expr {$y_e + 0.2}]

# ports
proc pin_at {net layer x y} {
    pin $net $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
pin_at inp m2 [expr {-$edge + 0.2}] [pad_y pair top]
pin_at inn m2 [expr {$edge - 0.2}] [pad_y pair bottom]
pin_at vbp m3 $trunk(vbp) $y_e
pin_at out m3 $trunk(out) [expr {$y_bus + 1.0}]
pin_at pd m2 [expr {-$edge + 0.2}] $y_pd

# supplies along the top and bottom of the rings
pin vdd m1 [expr {-$ring_x - 0.2}] [expr {$nwell_top - 0.2}] [expr {$ring_x + 0.2}] [expr {$nwell_top + 0.2}]
pin vss m1 [expr {-$ring_x - 0.2}] [expr {$psub_bottom - 0.2}] [expr {$ring_x + 0.2}] [expr {$psub_bottom + 0.2}]

select top cell
gds write buffer_ota
quit -noprompt
