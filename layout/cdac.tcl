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
set stub_half_y 0.25
set track_width 0.28
set track_offsets {0.2 0.62 1.04 1.46 1.88}
set bar_width 0.5
set bar_pitch 0.9
set metal5_width 1.6
set via4_size 1.18

# The p side holds columns 0 to 4 and the n side is its mirror image about
# the centre line, so each entry below is drawn twice.
set mirror_axis [expr {4.5 * $pitch_x}]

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
# The MSB-array units sit in columns 0 to 2, each capacitor point-symmetric
# about the block's centre. The lone bp4 unit sits inside column 1, with a
# chain link above and below like most MSB-array units, and the bp8 unit that
# it displaces tops column 4, because a unit's plate fringe depends on its
# surroundings and the odd one out costs a sixteenth as much in bp8 (about
# 0.06 LSB at the bp4 carry). Columns 3 and 4 hold the LSB array and the
# bridge unit, with dummies between the bridge unit's metal3 plate (on the
# top plate) and any LSB-array plate.
set msb_columns {
    0 {7 8 8 6 8 7 8 8 7 8}
    1 {8 7 4 6 5 5 6 8 7 8}
    2 {8 7 8 8 7 8 6 8 8 7}
}
set floor {}
foreach {column bits} $msb_columns {
    set row 0
    foreach bit $bits {
        lappend floor [list $column $row msb bp$bit]
        incr row
    }
}
set row 0
foreach bit {3 2 3 2 3 2 3} {
    lappend floor [list 3 $row lsb bp$bit]
    incr row
}
lappend floor {3 7 dummy vss} {3 8 bridge top_p} {3 9 dummy vss}
lappend floor {4 0 dummy vss}
set row 1
foreach bit {3 1 3 2 0 3 1 3} {
    lappend floor [list 4 $row lsb bp$bit]
    incr row
}
lappend floor {4 9 msb bp8}
for {set column -1} {$column <= 4} {incr column} {
    lappend floor [list $column -1 dummy vss] [list $column 10 dummy vss]
}
for {set row 0} {$row <= 9} {incr row} {
    lappend floor [list -1 $row dummy vss]
}

# Only column 3 is flipped, so that its pads face those of column 4
proc flipped {column} {
    return [expr {$column == 3}]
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

# Short each dummy's plates together
foreach entry $floor {
    lassign $entry column row role net
    if {$role ne "dummy"} continue
    set y [row_y $row]
    paint_pair metal4 [unit_x $column [expr {$pad_right - 0.1}]] [expr {$y - 0.3}] \
        [unit_x $column [expr {$strip_left + 0.1}]] [expr {$y + 0.3}]
}

# Join the dummy ring's metal3 plates
for {set column -1} {$column < 4} {incr column} {
    foreach row {-1 10} {
        set y [row_y $row]
        paint_pair metal3 [expr {[column_x $column] + 2.0}] [expr {$y - 0.4}] \
            [expr {[column_x [expr {$column + 1}]] - 2.0}] [expr {$y + 0.4}]
    }
}
for {set row -1} {$row < 10} {incr row} {
    set x [column_x -1]
    paint_pair metal3 [expr {$x - 0.4}] [expr {[row_y $row] + 1.0}] \
        [expr {$x + 0.4}] [expr {[row_y [expr {$row + 1}]] - 1.0}]
}

# Join the two centre dummies of each ring row across the centre line
foreach row {-1 10} {
    set y [row_y $row]
    paint_box metal3 [expr {[column_x 4] + 2.0}] [expr {$y - 0.4}] \
        [mirrored [expr {[column_x 4] + 2.0}]] [expr {$y + 0.4}]
}

# Tie the core dummies next to the ring to it
foreach {column row next} {3 9 10 4 0 -1} {
    set x [column_x $column]
    set y1 [row_y $row]
    set y2 [row_y $next]
    paint_pair metal3 [expr {$x - 0.4}] [expr {min($y1, $y2) + 1.0}] \
        [expr {$x + 0.4}] [expr {max($y1, $y2) - 1.0}]
}
puts "cdac: dummies tied"

# Chain the top-plate pads of each MSB column
foreach column {0 1 2} {
    set x [unit_x $column $pad_centre]
    for {set row 0} {$row < 9} {incr row} {
        paint_pair metal4 [expr {$x - $link_width / 2}] [expr {[row_y $row] + 1.7}] \
            [expr {$x + $link_width / 2}] [expr {[row_y [expr {$row + 1}]] - 1.7}]
    }
}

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
bridge_link_vertical 3 0 6
bridge_link_vertical 4 1 8
foreach row {3 8} {
    set y [row_y $row]
    paint_pair metal4 [expr {[unit_x 3 $pad_left] - 0.1}] [expr {$y - $link_width / 2}] \
        [expr {[unit_x 4 $pad_left] + 0.1}] [expr {$y + $link_width / 2}]
}
set y [row_y 3]
label_box bridge_p metal4 [expr {[column_x 3] + 4.0}] [expr {$y - 0.2}] \
    [expr {[column_x 3] + 4.4}] [expr {$y + 0.2}]
label_box bridge_n metal4 [mirrored [expr {[column_x 3] + 4.0}]] [expr {$y - 0.2}] \
    [mirrored [expr {[column_x 3] + 4.4}]] [expr {$y + 0.2}]
puts "cdac: bridge strap drawn"

# Lift the top plates to the metal5 bar above the ring
set bar_low [expr {[row_y 10] + $plate_half_y + 0.8}]
set bar_high [expr {$bar_low + $metal5_width}]
set via4_y [expr {[row_y 9] + 2.9}]
proc riser {x via_y} {
    set half [expr {$::via4_size / 2}]
    paint_pair via4 [expr {$x - $half}] [expr {$via_y - $half}] \
        [expr {$x + $half}] [expr {$via_y + $half}]
    paint_pair metal5 [expr {$x - $::metal5_width / 2}] [expr {$via_y - $half - 0.35}] \
        [expr {$x + $::metal5_width / 2}] $::bar_high
}
foreach column {0 1 2 4} {
    set x [unit_x $column $pad_centre]
    paint_pair metal4 [expr {$x - $via4_size / 2}] [expr {[row_y 9] + 1.7}] \
        [expr {$x + $via4_size / 2}] [expr {$via4_y + $via4_size / 2}]
    riser $x $via4_y
}

# Take the bridge unit's metal3 plate up to the top plate
# The via4 sits beside the unit's own strip in the gap, on the side away
# from the bridge pads.
set strip_outer [unit_x 3 $strip_right]
set strip_inner [unit_x 3 $strip_left]
set via_x [expr {$strip_outer - 0.02 - $via4_size / 2}]
set via_y [expr {[row_y 8] + 1.0}]
paint_pair metal4 [expr {$via_x - $via4_size / 2}] [expr {$via_y - $via4_size / 2}] \
    $strip_inner [expr {$via_y + $via4_size / 2}]
riser $via_x $via_y

set bar_left [expr {[unit_x 0 $pad_centre] - $metal5_width / 2}]
set bar_right [expr {[unit_x 4 $pad_centre] + $metal5_width / 2}]
paint_pair metal5 $bar_left $bar_low $bar_right $bar_high
label_box top_p metal5 $bar_left $bar_low [expr {$bar_left + 1.6}] $bar_high
label_box top_n metal5 [mirrored $bar_left] $bar_low [mirrored [expr {$bar_left + 1.6}]] $bar_high
puts "cdac: top plates drawn"

# Route the bottom plates
# Every plate drops through a metal3 stub and a via2 onto a metal2 track in
# the gap on its strip side, and the tracks run down to one metal3 bar per
# line below the ring. Metal2 never passes under a MIM, because the kit's
# KLayout deck checks capm against metal2.
set bar_nets {bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0}
# Unrelated metal3 keeps 1.2 um from a MIM's bottom plate and 1.34 um from its capm
set bar_top [expr {[row_y -1] - $plate_half_y - 1.25}]
proc bar_y {net} {
    set index [lsearch $::bar_nets $net]
    return [expr {$::bar_top - $::bar_width / 2 - $index * $::bar_pitch}]
}

# Each gap's tracks are numbered out from the column that owns them
set track_slots {
    0 {bp8 0 bp7 1 bp6 2}
    1 {bp8 0 bp7 1 bp6 2 bp5 3 bp4 4}
    2 {bp8 0 bp7 1 bp6 2}
    3 {bp3 0 bp2 1 vss 2}
    4 {bp3 0 bp2 1 bp1 2 bp0 3 bp8 4}
}
proc track_x {column net} {
    set slot [dict get [dict get $::track_slots $column] $net]
    set offset [expr {$::plate_half_x + [lindex $::track_offsets $slot]}]
    return [unit_x $column $offset]
}

proc via2_at {x y} {
    set half [expr {$::track_width / 2}]
    paint_pair via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stub {column row x} {
    set y [row_y $row]
    set edge [unit_x $column [expr {$::plate_half_x - 0.2}]]
    if {$x > $edge} {
        set far [expr {$x + $::track_width / 2 + 0.065}]
    } else {
        set far [expr {$x - $::track_width / 2 - 0.065}]
    }
    paint_pair metal3 $edge [expr {$y - $::stub_half_y}] $far [expr {$y + $::stub_half_y}]
    via2_at $x $y
}

set track_tops {}
foreach entry [concat $floor {{3 10 ring vss}}] {
    lassign $entry column row role net
    if {$column < 0 || $column > 4} continue
    if {![dict exists [dict get $track_slots $column] $net]} continue
    if {$role eq "dummy" && $row != 7} continue
    set x [track_x $column $net]
    stub $column $row $x
    set key "$column $net"
    set y [row_y $row]
    if {![dict exists $track_tops $key] || [dict get $track_tops $key] < $y} {
        dict set track_tops $key $y
    }
}

# The dummy at column 3, row 7 reaches the ring through its own track
set x [track_x 3 vss]
paint_pair metal2 [expr {$x - $track_width / 2}] [expr {[row_y 7] - 0.25}] \
    [expr {$x + $track_width / 2}] [expr {[row_y 10] + 0.25}]

dict for {key top} $track_tops {
    lassign $key column net
    if {$net eq "vss"} continue
    set x [track_x $column $net]
    set bottom [expr {[bar_y $net] - 0.25}]
    paint_pair metal2 [expr {$x - $track_width / 2}] $bottom \
        [expr {$x + $track_width / 2}] [expr {$top + 0.25}]
    via2_at $x [bar_y $net]
}

set bar_start [expr {[column_x -1] - $plate_half_x}]
foreach net $bar_nets {
    set bar_end $bar_start
    dict for {key top} $track_tops {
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
puts "cdac: bottom plates routed"

# Tap the substrate beside the ring's corner
# Without a tap the extraction leaves every plate's substrate capacitance on
# a floating node, so the tap puts it on vss as in the chip.
set x [expr {[column_x -1] - $plate_half_x - 1.6}]
set y [row_y -1]
paint_box psd [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + 0.6}] [expr {$y + 0.6}]
foreach layer {psc locali mcon metal1 via1 metal2 via2 metal3} size {0.17 0.5 0.17 0.5 0.26 0.5 0.28 0.5} {
    set half [expr {$size / 2}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.4}] [column_x -1] [expr {$y + 0.4}]

# Label the ground on the ring
set x [column_x -1]
label_box vss metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]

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
