# drawing primitives shared by the cell scripts, lengths in um

proc um {value} {
    format %.3fum $value
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# wires along a centreline, width across it, extended by extend beyond both ends
proc hbar {layer x1 x2 y width {extend 0}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $extend}] [expr {$y - $half}] [expr {max($x1, $x2) + $extend}] [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width {extend 0}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $extend}] [expr {$x + $half}] [expr {max($y1, $y2) + $extend}]
}

proc centred {x y w h} {
    set hw [expr {$w / 2.0}]
    set hh [expr {$h / 2.0}]
    box [um [expr {$x - $hw}]] [um [expr {$y - $hh}]] [um [expr {$x + $hw}]] [um [expr {$y + $hh}]]
}

# vias
proc via1 {x y} {
    centred $x $y 0.26 0.26
    sky130::via1_draw
}

proc via2 {x y} {
    centred $x $y 0.28 0.28
    sky130::via2_draw
}

proc via3 {x y} {
    centred $x $y 0.32 0.32
    sky130::via3_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# a kit generator's device with its origin at x y
# the generators centre every device on its origin
proc device {name x y orient type args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    box 0 0 0 0
    set inst [getcell $cell $orient child 0 0 parent [um $x] [um $y]]
    select clear
    select cell $inst
    identify $name
    select clear
}

# tap band along a centreline, contacts kept clear of the ends
proc band {diff contact x1 y1 x2 y2} {
    set horizontal [expr {$y1 == $y2}]
    set across [expr {$horizontal ? 0.085 : 0.0}]
    set along [expr {$horizontal ? 0.0 : 0.085}]
    set inset_x [expr {$horizontal ? 0.6 : 0.0}]
    set inset_y [expr {$horizontal ? 0.0 : 0.6}]
    rect $diff [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect li [expr {$x1 - 0.165}] [expr {$y1 - 0.165}] [expr {$x2 + 0.165}] [expr {$y2 + 0.165}]
    rect m1 [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 - $along + $inset_x}] [expr {$y1 - $across + $inset_y}] \
            [expr {$x2 + $along - $inset_x}] [expr {$y2 + $across - $inset_y}]
    }
}

proc ring {diff contact x1 y1 x2 y2} {
    band $diff $contact $x1 $y1 $x2 $y1
    band $diff $contact $x1 $y2 $x2 $y2
    band $diff $contact $x1 $y1 $x1 $y2
    band $diff $contact $x2 $y1 $x2 $y2
}

# port as a pin shape on metal
proc pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}
