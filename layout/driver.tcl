# Stacked output driver layout

# Device groups: total width (um) and fingers, as in xschem/driver.sch
set size(cascode) {64 16}
set size(upper) {72 18}
set size(lower) {104 26}
set length 0.13

# Slice gates: upper device, lower device
set gates {1 {g1 g2} 2 {g2 g3} 3 {g3 g1}}

# Peak drain current (mA)
# make driver-block CORNER=fast with a 0 V source in series with the driver's out gave 28.5 mA, on
# the 3494 MHz ring rate. The buses are sized for 30 mA at 2 mA/um of Metal2 and Metal3.
set peak 30.0

# Bus widths
# out and vss each run on a Metal2 plate under a Metal3 plate of the same width. Only one slice
# conducts at a time while all six cascode columns feed x, so x carries at most a third sideways.
set bus_width [expr {$peak / 2.0 / 2}]
set x_width [expr {$peak / 3.0 / 2.0}]

# Devices in parallel on a column's current
set sharing(cascode) 3
set sharing(upper) 1
set sharing(lower) 1

# Floorplan
# Each slice is split in two, and the columns run 1 2 3 1 2 3, so every slice sees the same wiring.
set order {1 2 3 1 2 3}
set dummy_fingers 2
set gap 2.6

# Generator geometry: contact pitch, contact half-width with its diffusion surround
set pitch [expr {$length + 2 * 0.19}]
set contact_edge 0.15

drc off
snap internal
load driver -silent

proc grid {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc tag {name layer x y {port 0}} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} {
        select clear
        select area label
        port make $port
        select clear
    }
}

# Place a device with its origin at (x, y) and its gate contacts on side (1 top, -1 bottom)
# The generator puts the cell's lower left corner at the box. An anchored Via1 strip of 100%
# overhangs the contacts by 0.1 um, so a full strip is drawn centred.
proc device {name fingers side x y {vias 100}} {
    global finger length pitch contact_edge
    set half_x [expr {$fingers * $pitch / 2.0 + $contact_edge}]
    set half_y [expr {$finger / 2.0 + 0.275}]
    box values [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um [grid [expr {$x - $half_x}]]um [grid [expr {$y - $half_y}]]um
    if {$vias >= 100} {
        set source_vias 100
        set drain_vias 100
    } else {
        set source_vias +$vias
        set drain_vias -$vias
    }
    magic::gencell sg13g2::sg13_lv_nmos $name w $finger l $length nf $fingers m 1 guard 0 conn_gates 1 \
        viagate 0 viasrc $source_vias viadrn $drain_vias topc [expr {$side > 0}] botc [expr {$side < 0}] doports 0
}

# Find the Via1 coverage for a contact column of ma milliamperes
# Vias are 0.19 um at 0.41 um pitch and carry 0.4 mA each. Drain vias sit at the top and source vias
# at the bottom, so drain and source Metal2 run side by side only as far as the current needs.
proc coverage {ma} {
    global finger
    set strip [expr {$finger - 0.14 - 0.22}]
    set vias [expr {int(ceil($ma / 0.4))}]
    set need [expr {$vias * 0.41 - 0.22 + 0.05}]
    return [expr {min(100, int(ceil(100.0 * $need / $strip)))}]
}

proc column {fingers x index} {
    global pitch
    return [expr {$x + ($index - $fingers / 2.0) * $pitch}]
}

proc metal2_span {side y} {
    global finger
    if {$side > 0} {
        return [list [expr {$y - $finger / 2.0 - 0.065}] [expr {$y + $finger / 2.0 - 0.125}]]
    }
    return [list [expr {$y - $finger / 2.0 + 0.125}] [expr {$y + $finger / 2.0 + 0.065}]]
}

proc gate_y {side y} {
    global finger
    return [expr {$y + $side * ($finger / 2.0 + 0.125)}]
}

# Strap even columns up to top and odd columns down to bottom
proc straps {fingers x side y top bottom} {
    lassign [metal2_span $side $y] low high
    for {set index 0} {$index <= $fingers} {incr index} {
        set column_x [column $fingers $x $index]
        if {$index % 2 == 0} {
            rect m2 [expr {$column_x - 0.1}] [expr {$high - 0.3}] [expr {$column_x + 0.1}] [expr {$top + 0.05}]
        } else {
            rect m2 [expr {$column_x - 0.1}] [expr {$low + 0.3}] [expr {$column_x + 0.1}] [expr {$bottom - 0.05}]
        }
    }
}

# Take a gate strip sideways on Metal1 to a pad, then down or up a Metal2 jog to its Metal3 track
proc gate_jog {end pad gate track} {
    rect m1 $end [expr {$gate - 0.08}] $pad [expr {$gate + 0.08}]
    rect m1 [expr {$pad - 0.25}] [expr {$gate - 0.25}] [expr {$pad + 0.25}] [expr {$gate + 0.25}]
    rect m2 [expr {$pad - 0.25}] [expr {$gate - 0.25}] [expr {$pad + 0.25}] [expr {$gate + 0.25}]
    rect via1 [expr {$pad - 0.15}] [expr {$gate - 0.15}] [expr {$pad + 0.15}] [expr {$gate + 0.15}]
    rect m2 [expr {$pad - 0.25}] $gate [expr {$pad + 0.25}] $track
    rect m2 [expr {$pad - 0.25}] [expr {$track - 0.25}] [expr {$pad + 0.25}] [expr {$track + 0.25}]
    rect via2 [expr {$pad - 0.15}] [expr {$track - 0.15}] [expr {$pad + 0.15}] [expr {$track + 0.15}]
}

# Short a dummy's terminals on Metal1 and tie them to the ring
proc dummy {name fingers side x y ring} {
    global finger pitch contact_edge
    device $name $fingers $side $x $y
    set half_x [expr {$fingers * $pitch / 2.0 + $contact_edge}]
    if {$side > 0} {
        rect m1 [expr {$x - $half_x}] [expr {$y - $finger / 2.0 - 0.025}] [expr {$x + $half_x}] [expr {$y + $finger / 2.0 + 0.205}]
    } else {
        rect m1 [expr {$x - $half_x}] [expr {$y - $finger / 2.0 - 0.205}] [expr {$x + $half_x}] [expr {$y + $finger / 2.0 + 0.025}]
    }
    rect m1 $x [expr {$y - 0.5}] $ring [expr {$y + 0.5}]
}

# Draw a substrate tap with a row of contacts along it
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.15}] [expr {$middle - 0.08}] [expr {$x2 - 0.15}] [expr {$middle + 0.08}]
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$middle - 0.08}] [expr {$y1 + 0.15}] [expr {$middle + 0.08}] [expr {$y2 - 0.15}]
    }
}

# Split the groups into segments
set finger [expr {[lindex $size(cascode) 0] / double([lindex $size(cascode) 1])}]
foreach group {cascode upper lower} {
    lassign $size($group) width fingers
    if {abs($width / double($fingers) - $finger) > 1e-6} {
        error "$group: every group needs the cascodes' finger width"
    }
    set segments($group) [list [expr {($fingers + 1) / 2}] [expr {$fingers / 2}]]
    set vias($group) [coverage [expr {2.0 * $peak / $sharing($group) / $fingers}]]
}
set widest [tcl::mathfunc::max {*}$segments(cascode) {*}$segments(upper) {*}$segments(lower)]
set half [expr {$widest * $pitch / 2.0 + $contact_edge}]
set step [expr {2 * $half + $gap}]
puts "driver: $finger um fingers, Via1 coverage $vias(cascode)% $vias(upper)% $vias(lower)%"

# Stack the rows
# Cascodes and upper devices have their gate contacts below, lower devices above.
set side(cascode) -1
set side(upper) -1
set side(lower) 1
set row(lower) 0.0
set row(upper) [expr {$row(lower) + $finger + 8.2}]
set row(cascode) [expr {$row(upper) + $finger + 1.4 + $x_width}]

# Place plates and tracks
set out_low [expr {$row(cascode) + $finger / 2.0 + 0.3}]
set out_high [expr {$out_low + $bus_width}]
set vss_high [expr {$row(lower) - $finger / 2.0 - 0.3}]
set vss_low [expr {$vss_high - $bus_width}]
set x_low [expr {$row(upper) + $finger / 2.0 + 0.3}]
set x_high [expr {$row(cascode) - $finger / 2.0 - 1.1}]
set y_high [expr {$row(upper) - $finger / 2.0 - 0.1}]
set y_low [expr {$row(lower) + $finger / 2.0 + 0.1}]
set win_track [expr {[gate_y -1 $row(cascode)] - 0.5}]
foreach net {g1 g2 g3 y1 y2 y3} index {0 1 2 3 4 5} {
    set track($net) [expr {$row(upper) - $finger / 2.0 - 1.0 - 1.2 * $index}]
}

# Place columns, dummies and the ring
set first 0.0
set last [expr {$first + ([llength $order] - 1) * $step}]
set dummy_half [expr {$dummy_fingers * $pitch / 2.0 + $contact_edge}]
set dummy_left [expr {$first - $half - 1.3 - $dummy_half}]
set dummy_right [expr {$last + $half + 1.3 + $dummy_half}]
set ring 0.6
set ring_left [expr {$dummy_left - $dummy_half - 0.6}]
set ring_right [expr {$dummy_right + $dummy_half + 0.6}]
set ring_top [expr {$row(cascode) + $finger / 2.0 + 0.6}]
set ring_bottom [expr {$row(lower) - $finger / 2.0 - 0.6}]
set left [expr {$ring_left - $ring}]
set right [expr {$ring_right + $ring}]
set port_x [expr {$left - 2.0}]

# Draw the columns
set seen {}
set index 0
foreach slice $order {
    set x [expr {$first + $index * $step}]
    incr index
    set part [expr {$slice in $seen}]
    lappend seen $slice
    lassign [dict get $gates $slice] upper_gate lower_gate
    puts "driver: column $index, slice $slice, gates $upper_gate $lower_gate"
    foreach group {cascode upper lower} {
        set fingers [lindex $segments($group) $part]
        set y $row($group)
        device ${group}${slice}_$part $fingers $side($group) $x $y $vias($group)
        set gate [gate_y $side($group) $y]
        switch $group {
            cascode {
                straps $fingers $x $side($group) $y $out_low $x_high
                gate_jog [column $fingers $x 0] [expr {$x - $half - 0.65}] $gate $win_track
            }
            upper {
                straps $fingers $x $side($group) $y $x_low $y_high
                gate_jog [column $fingers $x 0] [expr {$x - $half - 0.65}] $gate $track($upper_gate)
            }
            lower {
                straps $fingers $x $side($group) $y $y_low $vss_high
                gate_jog [column $fingers $x $fingers] [expr {$x + $half + 0.65}] $gate $track($lower_gate)
            }
        }
    }

    # Tie the column's y plate to its track
    rect m2 [expr {$x - $half}] $y_low [expr {$x + $half}] $y_high
    set y $track(y$slice)
    rect via2 [expr {$x - $half + 0.3}] [expr {$y - 0.15}] [expr {$x + $half - 0.3}] [expr {$y + 0.15}]
    lappend columns($slice) $x
}

# Add dummies at the row ends
foreach group {cascode upper lower} {
    dummy ${group}_left $dummy_fingers $side($group) $dummy_left $row($group) $ring_left
    dummy ${group}_right $dummy_fingers $side($group) $dummy_right $row($group) $ring_right
}

# Draw the guard ring and a tap strip across each channel
puts "driver: ring, taps, plates and tracks"
tap $left $ring_top $right [expr {$ring_top + $ring}]
tap $left [expr {$ring_bottom - $ring}] $right $ring_bottom
tap $left $ring_bottom $ring_left $ring_top
tap $ring_right $ring_bottom $right $ring_top
set middle [expr {($x_low + $x_high) / 2.0}]
tap $ring_left [expr {$middle - 0.3}] $ring_right [expr {$middle + 0.3}]
set middle [expr {($y_low + $y_high) / 2.0}]
tap $ring_left [expr {$middle - 0.3}] $ring_right [expr {$middle + 0.3}]

# Draw the out plates
rect m2 $left $out_low $right $out_high
rect m3 $left $out_low $right $out_high
rect via2 [expr {$left + 0.3}] [expr {$out_low + 0.3}] [expr {$right - 0.3}] [expr {$out_high - 0.3}]

# Draw the vss plates and tie the ring to them
rect m2 $left $vss_low $right $vss_high
rect m3 $left $vss_low $right $vss_high
rect via2 [expr {$left + 0.3}] [expr {$vss_low + 0.3}] [expr {$right - 0.3}] [expr {$vss_high - 0.3}]
set y [expr {$ring_bottom - $ring - 0.6}]
rect m1 $left $y $right [expr {$ring_bottom - $ring}]
rect via1 [expr {$left + 0.3}] [expr {$y + 0.15}] [expr {$right - 0.3}] [expr {$y + 0.45}]

# Draw the x plate
rect m2 $ring_left $x_low $ring_right $x_high

# Draw the Metal3 tracks
rect m3 $port_x [expr {$win_track - 0.3}] [expr {$last + $half}] [expr {$win_track + 0.3}]
foreach net {g1 g2 g3} {
    rect m3 $port_x [expr {$track($net) - 0.3}] [expr {$last + $half + 1.2}] [expr {$track($net) + 0.3}]
}
foreach slice {1 2 3} {
    set span [lsort -real $columns($slice)]
    rect m3 [expr {[lindex $span 0] - $half}] [expr {$track(y$slice) - 0.3}] [expr {[lindex $span end] + $half}] [expr {$track(y$slice) + 0.3}]
}

# Label the ports in the schematic's order, then x and y1 to y3 for the benches' probes
set middle [expr {($left + $right) / 2.0}]
tag out metal3 $middle [expr {($out_low + $out_high) / 2.0}] 1
tag g1 metal3 [expr {$port_x + 0.3}] $track(g1) 2
tag g2 metal3 [expr {$port_x + 0.3}] $track(g2) 3
tag g3 metal3 [expr {$port_x + 0.3}] $track(g3) 4
tag win metal3 [expr {$port_x + 0.3}] $win_track 5
tag vss metal3 $middle [expr {($vss_low + $vss_high) / 2.0}] 6
tag x metal2 $middle [expr {($x_low + $x_high) / 2.0}]
foreach slice {1 2 3} {
    tag y$slice metal3 [lindex [lsort -real $columns($slice)] 0] $track(y$slice)
}

# Write the cells and the GDS
select top cell
writeall force
gds write driver
puts "driver: [format %.2f [expr {$right - $port_x}]] x [format %.2f [expr {$out_high - $vss_low}]] um, wrote driver.mag and driver.gds"
quit -noprompt
