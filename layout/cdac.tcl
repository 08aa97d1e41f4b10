# Split DAC core layout

# Units are the kit's 4 x 4 um cap_mim_m3_1. Offsets below are those of the
# generated unit about its origin, with its metal4 top-plate pad on the left
# and the via3 strip of its metal3 plate on the right.
set pitch_x 10.5
set pitch_y 6.0
set plate_half_x 2.93
set plate_half_y 2.2
set pad_left -2.535
set pad_right 1.075
set pad_centre -0.73
set strip_left 2.43
set strip_right 2.91

set link_width 0.5
set stub_half_y 0.4
set track_width 0.28
set track_offsets {0.2 0.62 1.04 1.46 1.88}
set bar_width 0.8
set bar_pitch 1.2
set metal5_width 1.6

# Two-cut vias, as Magic cuts them (border, cut and spacing of each layer)
set via2_long 0.68
set via4_long 2.78
set via4_short 1.18
set cut_rules {via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2} via4 {0.19 0.8 0.8}}

# The p side holds columns 0 to 5 and the n side is its mirror image about
# the centre line, so each entry below is drawn twice.
set mirror_axis [expr {5.5 * $pitch_x}]

proc dbu {value} {
    return [expr {round($value * 200.0)}]
}

proc column_x {column} {
    return [expr {$column * $::pitch_x}]
}

proc row_y {row} {
    return [expr {$row * $::pitch_y}]
}

proc mirrored {x} {
    return [expr {2.0 * $::mirror_axis - $x}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_pair {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    paint_box $layer [mirrored $x1] $y1 [mirrored $x2] $y2
}

proc label_box {name layer x1 y1 x2 y2} {
    box values [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]
    label $name FreeSans 0 0 0 0 c $layer
    port make
}

proc n_name {net} {
    return [string map {top_p top_n bridge_p bridge_n bp bn} $net]
}

# Count the cuts that Magic puts in one via
proc cuts_along {layer size} {
    lassign [dict get $::cut_rules $layer] border cut spacing
    return [expr {int(floor(($size - 2 * $border + $spacing) / ($cut + $spacing) + 1e-6))}]
}

# Paint a via pair centred at x, y and tally it under a kind
set via_tally {}
proc via_pair {layer kind x y width height} {
    paint_pair $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    set cuts [expr {[cuts_along $layer $width] * [cuts_along $layer $height]}]
    set key "$layer $kind"
    if {![dict exists $::via_tally $key]} {
        dict set ::via_tally $key [list 0 0 $cuts]
    }
    lassign [dict get $::via_tally $key] vias total fewest
    dict set ::via_tally $key [list [expr {$vias + 2}] [expr {$total + 2 * $cuts}] [expr {min($fewest, $cuts)}]]
}

# Draw one unit with the kit's generator
load cdac_unit -force
box 0 0 0 0
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 4
dict set params l 4
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
puts "cdac: unit drawn"

load cdac -force
snap internal

# Set the p-side floor plan
# Each entry is column row role net, where role is msb, lsb, bridge or dummy.
# The MSB array fills columns 0 to 3, rows 1 to 8, an even block of 32 slots.
# Every unit of bp8 to bp5 has a partner at its point mirror about the block's
# centre, so those capacitors share the block's centroid exactly. bp4 takes
# a slot beside the centre and a dummy takes its mirror, so bp4 sits 3 um off
# in y and 6 um off in x, where the mirrored n side cancels a gradient. Row 0
# under the block is dummies.
set msb_columns {
    0 {8 7 8 6 5 8 7 8}
    1 {8 7 8 4 6 8 7 8}
    2 {8 7 8 6 - 8 7 8}
    3 {8 7 8 5 6 8 7 8}
}
set floor {}
foreach {column bits} $msb_columns {
    set row 1
    foreach bit $bits {
        if {$bit eq "-"} {
            lappend floor [list $column $row dummy vss]
        } else {
            lappend floor [list $column $row msb bp$bit]
        }
        incr row
    }
    lappend floor [list $column 0 dummy vss]
}

# Columns 4 and 5 hold the LSB array and the bridge unit. Dummies sit above
# and below the bridge unit, between its metal3 plate (on the top plate) and
# any LSB-array plate.
set row 0
foreach bit {3 3 3 2 3 2} {
    lappend floor [list 4 $row lsb bp$bit]
    incr row
}
lappend floor {4 6 dummy vss} {4 7 bridge top_p} {4 8 dummy vss}
set row 0
foreach bit {3 2 3 1 0 1 3 2 3} {
    lappend floor [list 5 $row lsb bp$bit]
    incr row
}
for {set column -1} {$column <= 5} {incr column} {
    lappend floor [list $column -1 dummy vss] [list $column 9 dummy vss]
}
for {set row 0} {$row <= 8} {incr row} {
    lappend floor [list -1 $row dummy vss]
}

# Flip columns 0, 2 and 4, so that pads face pads and strips face strips
# No bottom plate then faces another column's top-plate pad. A strip facing
# a pad adds about 0.1 fF to its unit, and the units of the column beside
# the LSB block, with no pad across, came out 0.3% light.
proc flipped {column} {
    return [expr {$column == 0 || $column == 2 || $column == 4}]
}

# Convert a unit-relative x to absolute, on the p side
proc unit_x {column offset} {
    if {[flipped $column]} {
        return [expr {[column_x $column] - $offset}]
    }
    return [expr {[column_x $column] + $offset}]
}

# Place every unit, p side and its mirror
proc place_unit {x y flip} {
    set half_x [dbu $::plate_half_x]
    set half_y [dbu $::plate_half_y]
    box values [dbu $x] [dbu $y] [dbu $x] [dbu $y]
    if {$flip} {
        getcell cdac_unit h
    } else {
        getcell cdac_unit
    }
    move to [expr {[dbu $x] - $half_x}] [expr {[dbu $y] - $half_y}]
    select clear
}

foreach entry $floor {
    lassign $entry column row role net
    set x [column_x $column]
    set y [row_y $row]
    set flip [flipped $column]
    place_unit $x $y $flip
    place_unit [mirrored $x] $y [expr {!$flip}]
}
puts "cdac: [expr {2 * [llength $floor]}] units placed"

# Print each capacitor's centroid, p and n
# Centroids are those of the capm plates, which sit off the unit's centre.
proc centroid {net} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach entry $::floor {
        lassign $entry column row role net_here
        if {$net_here ne $net || $role eq "dummy"} continue
        incr count
        set sum_x [expr {$sum_x + [unit_x $column $::pad_centre]}]
        set sum_y [expr {$sum_y + [row_y $row]}]
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}] $count]
}
set msb_centre [list [column_x 1.5] [row_y 4.5]]
set lsb_centre [list [column_x 4.5] [row_y 4]]
foreach net {bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0} {
    if {[lsearch {bp8 bp7 bp6 bp5 bp4} $net] >= 0} {
        lassign $msb_centre centre_x centre_y
        set block MSB
    } else {
        lassign $lsb_centre centre_x centre_y
        set block LSB
    }
    lassign [centroid $net] x y count
    set dx [expr {abs($x - $centre_x) < 0.005 ? 0.0 : $x - $centre_x}]
    set dy [expr {abs($y - $centre_y) < 0.005 ? 0.0 : $y - $centre_y}]
    puts [format "cdac: %s centroid %.2f, %.2f um over %d units, %+.2f, %+.2f um from the %s block's centre" \
        $net $x $y $count $dx $dy $block]
    puts [format "cdac: %s centroid %.2f, %.2f um over %d units, %+.2f, %+.2f um from the %s block's centre" \
        [n_name $net] [mirrored $x] $y $count [expr {$dx == 0.0 ? 0.0 : -$dx}] $dy $block]
}

# Short each dummy's plates together
foreach entry $floor {
    lassign $entry column row role net
    if {$role ne "dummy"} continue
    set y [row_y $row]
    paint_pair metal4 [unit_x $column [expr {$pad_right - 0.1}]] [expr {$y - 0.3}] \
        [unit_x $column [expr {$strip_left + 0.1}]] [expr {$y + 0.3}]
}

# Join the dummy ring's metal3 plates
for {set column -1} {$column < 5} {incr column} {
    foreach row {-1 9} {
        set y [row_y $row]
        paint_pair metal3 [expr {[column_x $column] + 2.0}] [expr {$y - 0.4}] \
            [expr {[column_x [expr {$column + 1}]] - 2.0}] [expr {$y + 0.4}]
    }
}
for {set row -1} {$row < 9} {incr row} {
    set x [column_x -1]
    paint_pair metal3 [expr {$x - 0.4}] [expr {[row_y $row] + 1.0}] \
        [expr {$x + 0.4}] [expr {[row_y [expr {$row + 1}]] - 1.0}]
}

# Join the two centre dummies of each ring row across the centre line
foreach row {-1 9} {
    set y [row_y $row]
    paint_box metal3 [expr {[column_x 5] + 2.0}] [expr {$y - 0.4}] \
        [mirrored [expr {[column_x 5] + 2.0}]] [expr {$y + 0.4}]
}

# Tie the core dummies next to the ring to it
foreach {column row next} {0 0 -1 1 0 -1 2 0 -1 3 0 -1 4 8 9} {
    set x [column_x $column]
    set y1 [row_y $row]
    set y2 [row_y $next]
    paint_pair metal3 [expr {$x - 0.4}] [expr {min($y1, $y2) + 1.0}] \
        [expr {$x + 0.4}] [expr {max($y1, $y2) - 1.0}]
}
puts "cdac: dummies tied"

# Chain the top-plate pads of each MSB column
# The dummy at column 2, row 5 breaks its column's chain, so a metal5 hop
# carries the top plate over it. Its via4s, like those of the risers, sit on
# the units' own pads, because a via4 in a row gap adds about 0.08 fF from
# the plate edge beside it to the top plate.
proc top_link {column row} {
    set x [unit_x $column $::pad_centre]
    paint_pair metal4 [expr {$x - $::link_width / 2}] [expr {[row_y $row] + 1.7}] \
        [expr {$x + $::link_width / 2}] [expr {[row_y [expr {$row + 1}]] - 1.7}]
}
proc pad_via4 {column row kind} {
    set x [unit_x $column $::pad_centre]
    set y [row_y $row]
    via_pair via4 $kind $x $y $::via4_long $::via4_short
    set half [expr {$::via4_long / 2 + 0.21}]
    paint_pair metal5 [expr {$x - $half}] [expr {$y - $::via4_short / 2 - 0.35}] \
        [expr {$x + $half}] [expr {$y + $::via4_short / 2 + 0.35}]
    return [list $x $y]
}
foreach column {0 1 2 3} {
    for {set row 1} {$row < 8} {incr row} {
        if {$column == 2 && ($row == 4 || $row == 5)} continue
        top_link $column $row
    }
}
lassign [pad_via4 2 4 hop] x y_low
lassign [pad_via4 2 6 hop] x y_high
paint_pair metal5 [expr {$x - $metal5_width / 2}] $y_low [expr {$x + $metal5_width / 2}] $y_high
puts "cdac: top-plate chains drawn"

# Lift the top plates to the metal5 bar above the ring
set bar_low [expr {[row_y 9] + $plate_half_y + 0.8}]
set bar_high [expr {$bar_low + $metal5_width}]
foreach column {0 1 2 3} {
    lassign [pad_via4 $column 8 riser] x y
    paint_pair metal5 [expr {$x - $metal5_width / 2}] $y [expr {$x + $metal5_width / 2}] $bar_high
}

# Take the bridge unit's metal3 plate up to the top plate
# The via4 sits in the row gap above the unit's own strip, away from the MSB
# column and from the bridge pads.
set strip_outer [unit_x 4 $strip_right]
set strip_inner [unit_x 4 $strip_left]
set bridge_via_x [expr {($strip_outer + $strip_inner) / 2}]
set y [expr {[row_y 7] + 2.85}]
paint_pair metal4 $strip_outer [expr {[row_y 7] + 2.0}] $strip_inner $y
paint_pair metal4 [expr {$bridge_via_x - $via4_long / 2}] [expr {$y - $via4_short / 2}] \
    [expr {$bridge_via_x + $via4_long / 2}] [expr {$y + $via4_short / 2}]
via_pair via4 bridge $bridge_via_x $y $via4_long $via4_short
set half [expr {$via4_long / 2 + 0.21}]
paint_pair metal5 [expr {$bridge_via_x - $half}] [expr {$y - $via4_short / 2 - 0.35}] \
    [expr {$bridge_via_x + $half}] [expr {$y + $via4_short / 2 + 0.35}]
paint_pair metal5 [expr {$bridge_via_x - $metal5_width / 2}] $y \
    [expr {$bridge_via_x + $metal5_width / 2}] $bar_high

set bar_left [expr {[unit_x 0 $pad_centre] - $via4_long / 2 - 0.21}]
set bar_right [expr {$bridge_via_x + $metal5_width / 2}]
paint_pair metal5 $bar_left $bar_low $bar_right $bar_high
label_box top_p metal5 $bar_left $bar_low [expr {$bar_left + 1.6}] $bar_high
label_box top_n metal5 [mirrored $bar_left] $bar_low [mirrored [expr {$bar_left + 1.6}]] $bar_high
puts "cdac: top plates drawn"

# Chain the bridge-node pads
# The bridge strap stays bare metal4 with nothing grounded beside it, because
# every femtofarad on this node moves each LSB-array carry.
proc bridge_link_vertical {column row_low row_high} {
    set x [unit_x $column $::pad_centre]
    for {set row $row_low} {$row < $row_high} {incr row} {
        paint_pair metal4 [expr {$x - $::link_width / 2}] [expr {[row_y $row] + 1.7}] \
            [expr {$x + $::link_width / 2}] [expr {[row_y [expr {$row + 1}]] - 1.7}]
    }
}
bridge_link_vertical 4 0 5
bridge_link_vertical 5 0 8
foreach row {2 7} {
    set y [row_y $row]
    paint_pair metal4 [expr {[unit_x 4 $pad_left] - 0.1}] [expr {$y - $link_width / 2}] \
        [expr {[unit_x 5 $pad_left] + 0.1}] [expr {$y + $link_width / 2}]
}

# Take the bridge node out to the block's top edge
# The exit runs up the middle of the pad gap, clear of the dummy and ring
# pads on either side, so that the strap to the reset switch is extracted
# with the block.
set exit_x [expr {([unit_x 4 $pad_left] + [unit_x 5 $pad_left]) / 2}]
set exit_low [expr {[row_y 7] - $link_width / 2}]
paint_pair metal4 [expr {$exit_x - $link_width / 2}] $exit_low \
    [expr {$exit_x + $link_width / 2}] $bar_high
label_box bridge_p metal4 [expr {$exit_x - $link_width / 2}] [expr {$bar_high - 0.5}] \
    [expr {$exit_x + $link_width / 2}] $bar_high
label_box bridge_n metal4 [mirrored [expr {$exit_x - $link_width / 2}]] [expr {$bar_high - 0.5}] \
    [mirrored [expr {$exit_x + $link_width / 2}]] $bar_high
puts [format "cdac: bridge exit %.2f um of metal4 to the top edge" [expr {$bar_high - $exit_low}]]

# Lay the substrate tap ring around the dummy ring
# The ring is tied to the dummy ring at every ring unit of its sides and of
# its top and bottom rows, the same on both sides of the centre line.
set tap_half 0.3
set tap_x [expr {[column_x -1] - $plate_half_x - 1.3}]
set tap_bottom [expr {[row_y -1] - $plate_half_y - 1.3}]
set tap_top [expr {[row_y 9] + $plate_half_y + 1.3}]
proc tap_band {x1 y1 x2 y2 pair} {
    set command [expr {$pair ? "paint_pair" : "paint_box"}]
    set horizontal [expr {abs($x2 - $x1) > abs($y2 - $y1)}]
    foreach layer {psd psc locali mcon metal1} half {0.3 0.085 0.3 0.085 0.3} {
        if {$horizontal} {
            set centre [expr {($y1 + $y2) / 2}]
            $command $layer [expr {$x1 - $half}] [expr {$centre - $half}] \
                [expr {$x2 + $half}] [expr {$centre + $half}]
        } else {
            set centre [expr {($x1 + $x2) / 2}]
            $command $layer [expr {$centre - $half}] [expr {$y1 - $half}] \
                [expr {$centre + $half}] [expr {$y2 + $half}]
        }
    }
}
tap_band $tap_x $tap_bottom $tap_x $tap_top 1
foreach y [list $tap_bottom $tap_top] {
    tap_band $tap_x $y [mirrored $tap_x] $y 0
}

# Drop a via1 and via2 pair from the ring's metal3 onto the tap ring
proc tap_tie {x y vertical} {
    if {$vertical} {
        paint_pair metal2 [expr {$x - 0.25}] [expr {$y - 0.45}] [expr {$x + 0.25}] [expr {$y + 0.45}]
        via_pair via2 tie $x $y $::track_width $::via2_long
        via_pair via1 tie $x $y 0.26 0.58
    } else {
        paint_pair metal2 [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
        via_pair via2 tie $x $y $::via2_long $::track_width
        via_pair via1 tie $x $y 0.58 0.26
    }
}
for {set row -1} {$row <= 9} {incr row} {
    set y [row_y $row]
    paint_pair metal3 [expr {$tap_x - 0.4}] [expr {$y - 0.4}] \
        [expr {[column_x -1] - $plate_half_x + 0.2}] [expr {$y + 0.4}]
    tap_tie $tap_x $y 1
}
for {set column 0} {$column <= 5} {incr column} {
    set x [column_x $column]
    paint_pair metal3 [expr {$x - 0.4}] [expr {$tap_bottom - 0.4}] \
        [expr {$x + 0.4}] [expr {[row_y -1] - $plate_half_y + 0.2}]
    tap_tie $x $tap_bottom 0
    paint_pair metal3 [expr {$x - 0.4}] [expr {[row_y 9] + $plate_half_y - 0.2}] \
        [expr {$x + 0.4}] [expr {$tap_top + 0.4}]
    tap_tie $x $tap_top 0
}
puts "cdac: tap ring drawn"

# Route the bottom plates
# Every plate drops through a metal3 stub and a via2 onto a metal2 track in
# the gap on its strip side, and the tracks run down to one metal3 bar per
# line below the tap ring. Metal2 never passes under a MIM, because the
# kit's KLayout deck checks capm against metal2.
set bar_nets {bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0}
# Unrelated metal3 keeps 1.2 um from a MIM's bottom plate and 1.34 um from its capm
set bar_top [expr {$tap_bottom - 0.4 - 1.2}]
proc bar_y {net} {
    set index [lsearch $::bar_nets $net]
    return [expr {$::bar_top - $::bar_width / 2 - $index * $::bar_pitch}]
}

# Each gap's tracks are numbered out from the column that owns them
set track_slots {
    0 {bp8 0 bp7 1 bp6 2 bp5 3}
    1 {bp8 0 bp7 1 bp6 2 bp4 3}
    2 {bp8 0 bp7 1 bp6 2 vss 3}
    3 {bp8 0 bp7 1 bp6 2 bp5 3}
    4 {bp3 0 bp2 1 bp1 2 vss 3}
    5 {bp3 0 bp2 1 bp1 2 bp0 3}
}
proc track_x {column net} {
    set slot [dict get [dict get $::track_slots $column] $net]
    set offset [expr {$::plate_half_x + [lindex $::track_offsets $slot]}]
    return [unit_x $column $offset]
}

proc stub {column row x kind} {
    set y [row_y $row]
    set edge [unit_x $column [expr {$::plate_half_x - 0.2}]]
    if {$x > $edge} {
        set far [expr {$x + $::track_width / 2 + 0.065}]
    } else {
        set far [expr {$x - $::track_width / 2 - 0.065}]
    }
    paint_pair metal3 $edge [expr {$y - $::stub_half_y}] $far [expr {$y + $::stub_half_y}]
    via_pair via2 $kind $x $y $::track_width $::via2_long
}

# The dummies at column 2, row 5 and column 4, row 6 reach the ring through
# their own tracks.
set track_rows {}
foreach entry [concat $floor {{2 -1 ring vss} {4 9 ring vss}}] {
    lassign $entry column row role net
    if {$column < 0 || $column > 5} continue
    if {![dict exists [dict get $track_slots $column] $net]} continue
    if {$role eq "dummy" && !(($column == 2 && $row == 5) || ($column == 4 && $row == 6))} continue
    set x [track_x $column $net]
    stub $column $row $x [expr {$net eq "vss" ? "dummy" : "stub"}]
    set key "$column $net"
    if {[dict exists $track_rows $key]} {
        lassign [dict get $track_rows $key] low high
        dict set track_rows $key [list [expr {min($low, $row)}] [expr {max($high, $row)}]]
    } else {
        dict set track_rows $key [list $row $row]
    }
}

dict for {key rows} $track_rows {
    lassign $key column net
    lassign $rows low high
    set x [track_x $column $net]
    set top [expr {[row_y $high] + 0.4}]
    if {$net eq "vss"} {
        set bottom [expr {[row_y $low] - 0.4}]
    } else {
        set bottom [expr {[bar_y $net] - 0.4}]
        via_pair via2 bar $x [bar_y $net] $track_width $via2_long
    }
    paint_pair metal2 [expr {$x - $track_width / 2}] $bottom [expr {$x + $track_width / 2}] $top
}

set bar_start [expr {[column_x -1] - $plate_half_x}]
foreach net $bar_nets {
    set bar_end $bar_start
    dict for {key rows} $track_rows {
        lassign $key column track_net
        if {$track_net eq $net} {
            set bar_end [expr {max($bar_end, [track_x $column $net] + $track_width / 2 + 0.065)}]
        }
    }
    set y [bar_y $net]
    set low [expr {$y - $bar_width / 2}]
    set high [expr {$y + $bar_width / 2}]
    paint_pair metal3 $bar_start $low $bar_end $high
    label_box $net metal3 $bar_start $low [expr {$bar_start + 0.5}] $high
    label_box [n_name $net] metal3 [mirrored $bar_start] $low [mirrored [expr {$bar_start + 0.5}]] $high
}
# Shield the bridge unit's metal3 plate from the MSB unit across the gap
# Without it that plate couples about 0.15 fF from the top plate into one
# bp7 unit, and the shield halves it. The shield sits on the dummies' vss
# track, 1.2 um from the bridge unit and clear of its capm.
set x [track_x 4 vss]
set y [row_y 7]
set shield_left [expr {[unit_x 3 $strip_right] + [lindex $track_offsets 3] + $track_width / 2 + 0.065 + 0.3}]
set shield_right [expr {[unit_x 4 $plate_half_x] - 1.2}]
paint_pair metal3 $shield_left [expr {$y - $plate_half_y}] $shield_right [expr {$y + $plate_half_y}]
via_pair via2 dummy $x $y $track_width $via2_long
puts "cdac: bottom plates routed"

# Label the ground on the ring
set x [column_x -1]
set y [row_y 4]
label_box vss metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]

# Report the vias
set kinds {riser "top-plate risers" hop "top-plate hops" bridge "bridge connections" \
    stub "bottom-plate stubs" bar "bar junctions" dummy "dummy ties" tie "tap ties"}
dict for {key tally} $via_tally {
    lassign $key layer kind
    lassign $tally vias total fewest
    puts "cdac: $layer on [dict get $kinds $kind]: $vias vias, $total cuts, at least $fewest each"
}

# Order the ports as the schematic's subcircuit line
set index 1
foreach name {top_p top_n bridge_p bridge_n bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 \
        bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vss} {
    port $name index $index
    incr index
}

# Write the GDS
select top cell
set bounds [box values]
puts "cdac: size [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] x [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}] um"
file mkdir build/layout
gds write build/layout/cdac.gds
puts "cdac: wrote build/layout/cdac.gds"
quit -noprompt
