snap internal
drc off
load gain_network -silent

source [file join [file dirname [info script]] primitives.tcl]

proc hwire {layer x1 x2 y} {
    hbar $layer $x1 $x2 $y 0.36 0.13
}

proc vwire {layer x y1 y2} {
    vbar $layer $x $y1 $y2 0.26 0.18
}

# floorplan
set pitch 15.52
set finger 39.54
set y_head -20.03
set y_mid -23.5
set y_fb -25.3
set y_n -28.5
set y_rb -30.5
set y_r -31.3
set y_bot -33.1
set ring_left -9.6
set ring_right 56.16

# divider, four snakes of eight fingers in one orientation, dummies outside
# a finger of 39.54 um makes the extracted length of a unit 311 um, the ladder's unit.
# units are placed by their heads, so a change of finger moves only their tops
set half [expr {($finger + 3.08) / 2.0}]
set y_unit [expr {$y_head + $half - 1.28}]
set ring_top [expr {$y_unit + $half + 2.0}]
set units {dummy0 xrtop xrbot dummy1}
for {set i 0} {$i < 4} {incr i} {
    device [lindex $units $i] [expr {$i * $pitch}] $y_unit 0 res_high_po_1p41 w 1.41 l $finger nx 8 snake 1 guard 0
}

# heads, 6.615 um either side of a unit's centre
proc head {unit side} {
    global pitch
    expr {$unit * $pitch + ($side eq "left" ? -6.615 : 6.615)}
}

foreach unit {0 1 2 3} {
    foreach side {left right} {
        centred [head $unit $side] $y_head 1.2 1.9
        sky130::mcon_draw
    }
}

# dummies to the substrate band
foreach unit {0 3} {
    foreach side {left right} {
        set x [head $unit $side]
        rect m1 [expr {$x - 0.6}] $y_mid [expr {$x + 0.6}] $y_head
    }
}

# substrate tap rings, resistors above the middle band and switches below it
ring psd psc $ring_left $y_bot $ring_right $ring_top
band psd psc $ring_left $y_mid $ring_right $y_mid

# switches
set x_gnd [head 2 right]
set x_byp [expr {([head 1 right] + [head 2 left]) / 2.0}]
set x_ni 0.0
set x_pi -14.5
device xmgnd $x_gnd $y_n 0 nfet_01v8 w 2.5 l 0.15 nf 4 guard 0
device xmbyp $x_byp $y_n 0 nfet_01v8 w 2.2 l 0.15 nf 2 guard 0
device xmni $x_ni $y_n 0 nfet_01v8 w 0.5 l 0.15 nf 1 guard 0
device xmpi $x_pi $y_n 0 pfet_01v8 w 1.1 l 0.15 nf 1 guard 0

# n-well and its vdd tap ring
set well_left -17.5
set well_right -11.5
set well_bottom [expr {$y_n - 3.6}]
set well_top [expr {$y_n + 2.0}]
rect nwell [expr {$well_left - 0.6}] [expr {$well_bottom - 0.6}] [expr {$well_right + 0.6}] [expr {$well_top + 0.6}]
ring nsd nsc $well_left $well_bottom $well_right $well_top

# ground switch, strips vss bot vss bot vss, gates brought round the left to range
set strips {-0.96 -0.48 0.0 0.48 0.96}
foreach k {0 2 4} {
    via1 [expr {$x_gnd + [lindex $strips $k]}] [expr {$y_n - 0.6}]
}
foreach k {1 3} {
    via1 [expr {$x_gnd + [lindex $strips $k]}] [expr {$y_n + 0.6}]
}
hwire m2 [expr {$x_gnd - 0.48}] [expr {$x_gnd + 0.48}] [expr {$y_n + 0.6}]
hwire m2 [expr {$x_gnd - 0.96}] [expr {$x_gnd + 1.6}] [expr {$y_n - 0.6}]
vwire m2 [expr {$x_gnd + 1.6}] [expr {$y_n - 0.6}] $y_bot
via1 [expr {$x_gnd + 1.6}] $y_bot

rect m1 [expr {$x_gnd - 1.6}] [expr {$y_n + 1.41}] [expr {$x_gnd + 0.865}] [expr {$y_n + 1.64}]
rect m1 [expr {$x_gnd - 1.6}] [expr {$y_n - 1.64}] [expr {$x_gnd + 0.385}] [expr {$y_n - 1.41}]
rect m1 [expr {$x_gnd - 1.6}] [expr {$y_r - 0.13}] [expr {$x_gnd - 1.37}] [expr {$y_n + 1.64}]
via12 [expr {$x_gnd - 1.485}] $y_r

# bypass, strips out fb out, gates brought round the right to range_b
via1 $x_byp [expr {$y_n + 0.5}]
via1 [expr {$x_byp - 0.48}] [expr {$y_n - 0.5}]
via1 [expr {$x_byp + 0.48}] [expr {$y_n - 0.5}]
hwire m2 [expr {$x_byp - 1.6}] [expr {$x_byp + 0.48}] [expr {$y_n - 0.5}]

rect m1 [expr {$x_byp + 0.095}] [expr {$y_n + 1.26}] [expr {$x_byp + 1.23}] [expr {$y_n + 1.49}]
rect m1 [expr {$x_byp - 0.385}] [expr {$y_n - 1.49}] [expr {$x_byp + 1.23}] [expr {$y_n - 1.26}]
rect m1 [expr {$x_byp + 1.0}] [expr {$y_rb - 0.13}] [expr {$x_byp + 1.23}] [expr {$y_n + 1.49}]
via1 [expr {$x_byp + 1.115}] $y_rb

# range inverter, sources out to their taps, drains down to range_b, gates down to range
rect m1 [expr {$x_ni - 0.9}] [expr {$y_n - 0.115}] [expr {$x_ni - 0.2}] [expr {$y_n + 0.115}]
rect m1 [expr {$x_ni - 0.9}] [expr {$y_n - 0.115}] [expr {$x_ni - 0.67}] $y_mid
rect m1 $well_left [expr {$y_n - 0.115}] [expr {$x_pi - 0.2}] [expr {$y_n + 0.115}]

foreach x [list $x_ni $x_pi] {
    via1 [expr {$x + 0.22}] $y_n
    vwire m2 [expr {$x + 0.22}] $y_n $y_rb
}
hwire m2 [expr {$x_pi + 0.22}] [expr {$x_byp + 1.115}] $y_rb

foreach {x pad} [list $x_ni 0.41 $x_pi 0.755] {
    rect m1 [expr {$x - 0.115}] [expr {$y_r - 0.13}] [expr {$x + 0.115}] [expr {$y_n - $pad}]
    via12 $x $y_r
}
hwire m3 [expr {$well_left - 1.0}] [expr {$x_gnd - 1.485}] $y_r

# the unused upper gate pads are below the minimum metal 1 area
foreach {x pad} [list $x_ni 0.41 $x_pi 0.755] {
    rect m1 [expr {$x - 0.2}] [expr {$y_n + $pad}] [expr {$x + 0.2}] [expr {$y_n + $pad + 0.23}]
}

# divider taps: out up to its m3 line, fb heads joined and down to the bypass, bot down to
# the ground switch
set x_out [head 1 left]
via12 $x_out $y_head
rect m1 [head 1 right] [expr {$y_head - 0.5}] [head 2 left] [expr {$y_head + 0.5}]
via1 $x_byp $y_head
vwire m2 $x_byp $y_head [expr {$y_n + 0.5}]
via1 $x_gnd $y_head
vwire m2 $x_gnd $y_head [expr {$y_n + 0.6}]

vwire m2 [expr {$x_byp - 1.6}] [expr {$y_n - 0.5}] $y_head
via2 [expr {$x_byp - 1.6}] $y_head

# ctop beside the ring, bottom plate (m3) on out and top plate (m4) on fb. the bottom plate
# has the larger capacitance to substrate, which the driven output takes without harm and
# which would load the divider's high-impedance tap
set x_cap 64.84
set y_cap -16.0
set edge [expr {$x_cap + 7.5}]
device xctop $x_cap $y_cap 0 cap_mim_m3_1 w 12.1 l 12.1
hwire m3 $x_out [expr {$x_cap - 6.9}] $y_head
hwire m3 [expr {$x_cap + 6.9}] $edge $y_head

via2 $x_byp $y_fb
via3 $x_byp $y_fb
rect m3 [expr {$x_byp - 0.35}] [expr {$y_fb - 0.35}] [expr {$x_byp + 0.35}] [expr {$y_fb + 0.35}]
hwire m4 $x_byp $edge $y_fb
rect m4 [expr {$x_cap - 1.0}] [expr {$y_fb - 0.18}] [expr {$x_cap + 1.0}] [expr {$y_cap - 5.0}]

# ports
pin range m3 [expr {$well_left - 1.13}] [expr {$y_r - 0.18}] [expr {$well_left - 0.73}] [expr {$y_r + 0.18}]
pin out m3 [expr {$edge - 0.27}] [expr {$y_head - 0.18}] [expr {$edge + 0.13}] [expr {$y_head + 0.18}]
pin fb m4 [expr {$edge - 0.27}] [expr {$y_fb - 0.18}] [expr {$edge + 0.13}] [expr {$y_fb + 0.18}]

# supplies along the top of the rings
pin vss m1 [expr {$ring_left - 0.2}] [expr {$ring_top - 0.2}] [expr {$ring_right + 0.2}] [expr {$ring_top + 0.2}]
pin vdd m1 [expr {$well_left - 0.2}] [expr {$well_top - 0.2}] [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]

select top cell
gds write gain_network
quit -noprompt
