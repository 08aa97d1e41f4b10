# Bootstrapped sampling switch layout

# List the devices in placement order, one row, grouped by body
# Each device is name model w l drain gate source. The guard rings of a group
# are joined along their top edge, and one tap strap takes the group's body to
# its lane. The boost pfets and the switch group sit together under the
# bootstrap capacitor, so that gate and boost stay a few devices long.
# The bridge reset pair sits at the left edge with its bridge terminals facing,
# so that the bridge node is one short metal2 strap under the lanes.
set groups {
    reset vdd {
        XRST pfet_01v8_lvt 0.42 0.35 bridge sample_b vcm
    }
    logic_n vss {
        XRSTN nfet_01v8_lvt 0.42 0.15 vcm pd bridge
        XIN nfet_01v8 0.42 0.15 sample_b sample vss
        XTN1 nfet_01v8 0.42 0.15 track sample_b vss
        XTN2 nfet_01v8 0.42 0.15 track pd vss
        XBN nfet_01v8 0.84 0.15 track_b track vss
        XC1N nfet_01v8 0.42 0.15 delay1 track_b vss
        XC2N nfet_01v8 0.42 0.15 delay2 delay1 vss
        XC3N nfet_01v8 0.42 1 delay3 delay2 vss
        XPLN1 nfet_01v8 0.42 0.15 pulse track_b vss
        XPLN2 nfet_01v8 0.42 0.15 pulse delay3 vss
        XPUN1 nfet_01v8 0.42 0.15 pull_up_off track_b vss
        XPUN2 nfet_01v8 0.42 0.15 pull_up_off delay2 vss
        XLUN nfet_01v8 0.42 0.15 pull_up_late discharge_on vss
        XDSN1 nfet_01v8 0.42 1 discharge_on pulse vss
        XDSN2 nfet_01v8 0.42 0.15 discharge_on pull_up_off vss
        XGBN1 nfet_01v8 0.84 0.15 ground_bottom pull_up_off ground_bottom_stack
        XGBN2 nfet_01v8 0.84 0.15 ground_bottom_stack delay3 vss
        XHBN nfet_01v8 0.42 0.15 hold_bottom delay3 vss
    }
    logic_p vdd {
        XIP pfet_01v8 0.84 0.15 sample_b sample vdd
        XTP1 pfet_01v8 1.68 0.15 track_stack pd vdd
        XTP2 pfet_01v8 1.68 0.15 track sample_b track_stack
        XBP pfet_01v8 1.68 0.15 track_b track vdd
        XC1P pfet_01v8 0.84 0.15 delay1 track_b vdd
        XC2P pfet_01v8 0.84 0.15 delay2 delay1 vdd
        XC3P pfet_01v8 0.42 0.5 delay3 delay2 vdd
        XPLP1 pfet_01v8 0.42 0.15 pulse_stack delay3 vdd
        XPLP2 pfet_01v8 0.42 0.15 pulse track_b pulse_stack
        XPUP1 pfet_01v8 1.68 0.15 pull_up_off_stack delay2 vdd
        XPUP2 pfet_01v8 1.68 0.15 pull_up_off track_b pull_up_off_stack
        XLUP pfet_01v8 0.84 0.15 pull_up_late discharge_on vdd
        XDSP1 pfet_01v8 1.68 0.15 discharge_on_stack pull_up_off vdd
        XDSP2 pfet_01v8 1.68 0.15 discharge_on pulse discharge_on_stack
        XGBP1 pfet_01v8 0.84 0.15 ground_bottom pull_up_off vdd
        XGBP2 pfet_01v8 0.84 0.15 ground_bottom delay3 vdd
        XHBP pfet_01v8 0.84 0.15 hold_bottom delay3 vdd
        XPGU pfet_01v8 0.42 0.15 pass_gate pull_up_late vdd
    }
    boost boost {
        XCHG pfet_01v8 1 0.15 boost gate vdd
        XPASS pfet_01v8 4 0.15 gate pass_gate boost
    }
    switch vss {
        XPGD2 nfet_01v8 1 0.15 pass_gate gate bottom
        XDIS1 nfet_01v8 8 0.15 gate vdd discharge
        XSW nfet_01v8_lvt 3 0.15 top gate vin
        XPD nfet_01v8_lvt 0.42 0.15 vin pd top
        XIND nfet_01v8_lvt 0.42 1 bottom gate vin
        XDIS2 nfet_01v8 8 0.15 discharge discharge_on vss
        XPGD0 nfet_01v8 0.42 0.15 pass_gate pulse vss
        XPGD1 nfet_01v8 0.42 0.15 pass_gate pull_up_off bottom
        XBOT nfet_01v8 1 0.15 bottom ground_bottom vss
        XHOLD nfet_01v8 3 0.15 bottom hold_bottom vss
    }
}
set right_taps {logic_n}
set strapped {bridge}
set ports {vin top bridge vcm sample pd vdd vss}
set probed {gate boost bottom pass_gate discharge}

# Set the spacing, in um
# Rings of one group sit 0.3 apart, so that their n-wells overlap, and groups
# sit 1.8 apart, which clears n-wells on different nets by 1.27.
set ring_gap 0.3
set group_gap 1.8
set jog 0.45
set stub_width 0.28
set lane_width 0.34
set lane_pitch 0.7
set lane_base 1.0
set lane_clearance 0.4
set cap_side 14
set cap_clearance 1.5
set strap_width 1.0

proc dbu {value} {
    return [expr {round($value * 200.0)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [dbu [expr {min($x1, $x2)}]] [dbu [expr {min($y1, $y2)}]] \
        [dbu [expr {max($x1, $x2)}]] [dbu [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Read the bounding boxes of a drawn cell from its saved .mag file
# The generator labels nothing, so the terminals are found from the
# geometry: the gate pad lies above the channel, source left, drain right.
proc cell_shapes {path} {
    set shapes {}
    set layer ""
    set file [open $path]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        dict lappend shapes $layer [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
            [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    close $file
    return $shapes
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Draw each device size once with the kit's generator
file mkdir build/layout/sample_switch_cells
addpath build/layout/sample_switch_cells
set variants {}
foreach {group body devices} $groups {
    foreach {name model w l drain gate source} $devices {
        set cell [string map {. p} "sample_switch_${model}_w${w}_l${l}"]
        if {[dict exists $variants $cell]} continue
        load $cell -force
        box 0 0 0 0
        set params [sky130::sky130_fd_pr__${model}_defaults]
        dict set params w $w
        dict set params l $l
        dict set params topc 1
        dict set params botc 0
        sky130::sky130_fd_pr__${model}_draw $params
        save build/layout/sample_switch_cells/$cell.mag

        set shapes [cell_shapes build/layout/sample_switch_cells/$cell.mag]
        set channel_top -1e9
        dict for {layer rects} $shapes {
            if {[string match *mos* $layer]} {
                set channel_top [expr {max($channel_top, [lindex [bounds $rects] 3])}]
            }
        }
        set gate_rects {}
        set source_rects {}
        set drain_rects {}
        foreach rect [dict get $shapes metal1] {
            lassign $rect x1 y1 x2 y2
            if {$y1 >= $channel_top} {
                lappend gate_rects $rect
            } elseif {$x2 <= 0} {
                lappend source_rects $rect
            } else {
                lappend drain_rects $rect
            }
        }
        dict set variants $cell [dict create \
            ring [bounds [dict get $shapes locali]] channel_top $channel_top \
            gate [bounds $gate_rects] source [bounds $source_rects] drain [bounds $drain_rects]]
    }
}
puts "sample_switch: [dict size $variants] device sizes drawn"

load sample_switch -force
snap internal

# Collect each net's stubs as x, y of the via1 it rises from
set stubs {}
set straps {}
proc add_stub {net x y} {
    dict lappend ::stubs $net [list $x $y]
}

# Place the devices and make their terminal vias
# Source and drain jog outwards on metal2 so that their stubs clear the gate's.
set cursor 0.0
set group_spans {}
foreach {group body devices} $groups {
    if {$cursor > 0} {
        set cursor [expr {$cursor + $group_gap - $ring_gap}]
    }
    set group_left $cursor
    foreach {name model w l drain gate source} $devices {
        set cell [string map {. p} "sample_switch_${model}_w${w}_l${l}"]
        set shape [dict get $variants $cell]
        lassign [dict get $shape ring] ring_x1 ring_y1 ring_x2 ring_y2
        set x [expr {$cursor - $ring_x1}]
        set y [expr {-$ring_y2}]
        box values [dbu $x] [dbu $y] [dbu $x] [dbu $y]
        getcell $cell child 0 0 parent [dbu $x] [dbu $y]
        select clear

        set via_y [expr {$y + [dict get $shape channel_top] - 0.2}]
        foreach side {source drain} net [list $source $drain] direction {-1 1} {
            lassign [dict get $shape $side] x1 y1 x2 y2
            set column [expr {$x + ($x1 + $x2) / 2.0}]
            set riser [expr {$column + $direction * $jog}]
            paint_box metal1 [expr {$column - 0.13}] [expr {$via_y - 0.16}] \
                [expr {$column + 0.13}] [expr {$via_y + 0.16}]
            square via1 $column $via_y 0.26
            paint_box metal2 [expr {$riser + $direction * $stub_width / 2}] [expr {$via_y - 0.16}] \
                [expr {$column - $direction * 0.13}] [expr {$via_y + 0.16}]
            add_stub $net $riser $via_y
        }

        lassign [dict get $shape gate] x1 y1 x2 y2
        set column [expr {$x + ($x1 + $x2) / 2.0}]
        set pad_bottom [expr {$y + $y1}]
        set half [expr {max(0.16, ($x2 - $x1) / 2.0)}]
        paint_box metal1 [expr {$column - $half}] $pad_bottom [expr {$column + $half}] [expr {$pad_bottom + 0.42}]
        square via1 $column [expr {$pad_bottom + 0.25}] 0.26
        add_stub $gate $column [expr {$pad_bottom + 0.25}]

        set cursor [expr {$x + $ring_x2 + $ring_gap}]
    }
    set group_right [expr {$cursor - $ring_gap}]
    dict set group_spans $group [list $group_left $group_right]

    # Join the rings along their top edge and tap the body at one end
    if {$group in $right_taps} {
        paint_box locali $group_left -0.17 [expr {$group_right + 0.7}] 0
        set tap_x [expr {$group_right + 0.45}]
    } else {
        paint_box locali [expr {$group_left - 0.7}] -0.17 $group_right 0
        set tap_x [expr {$group_left - 0.45}]
    }
    square mcon $tap_x -0.085 0.17
    square metal1 $tap_x -0.085 0.32
    square via1 $tap_x -0.085 0.26
    add_stub $body $tap_x -0.085
}
set row_right [expr {$cursor - $ring_gap}]
puts "sample_switch: [expr {[llength $groups] / 3}] groups placed, row [format %.2f $row_right] um long"

# Draw the bootstrap capacitor
# Its top-plate strap drops from the middle of the boost group and its
# bottom-plate strap from the capacitor's via3 strip on its right.
lassign [dict get $group_spans boost] boost_left boost_right
set strap_x [expr {($boost_left + $boost_right) / 2.0}]
set cap_x [expr {$strap_x + 6.0}]
set bottom_strap_x [expr {$cap_x + 7.67}]
load sample_switch_cap -force
box 0 0 0 0
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w $cap_side
dict set params l $cap_side
sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
load sample_switch
dict lappend stubs boost [list $strap_x cap]
dict lappend stubs bottom [list $bottom_strap_x cap]

# Join each strapped net's risers on metal2 below the lanes
dict for {net points} $stubs {
    if {$net ni $strapped} continue
    set strap_y -1e9
    set xs {}
    foreach point $points {
        lassign $point x from
        set strap_y [expr {max($strap_y, $from)}]
        lappend xs $x
    }
    set xs [lsort -real $xs]
    foreach point $points {
        lassign $point x from
        paint_box metal2 [expr {$x - $stub_width / 2}] [expr {$from - 0.16}] \
            [expr {$x + $stub_width / 2}] [expr {$strap_y + 0.16}]
    }
    set x1 [expr {[lindex $xs 0] - $stub_width / 2}]
    set x2 [expr {[lindex $xs end] + $stub_width / 2}]
    paint_box metal2 $x1 [expr {$strap_y - 0.16}] $x2 [expr {$strap_y + 0.16}]
    dict set straps $net [list $x1 $x2 $strap_y]
    puts "sample_switch: $net strapped on metal2, [format %.2f [expr {$x2 - $x1}]] um"
}

# Assign every other net a lane by the left-edge rule
set spans {}
dict for {net points} $stubs {
    if {$net in $strapped} continue
    set xs {}
    foreach point $points {
        lappend xs [lindex $point 0]
    }
    set xs [lsort -real $xs]
    lappend spans [list $net [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
}
set lane_ends {}
set lanes {}
foreach span [lsort -real -index 1 $spans] {
    lassign $span net x1 x2
    set index 0
    while {$index < [llength $lane_ends] && [lindex $lane_ends $index] + $lane_clearance > $x1} {
        incr index
    }
    if {$index == [llength $lane_ends]} {
        lappend lane_ends $x2
    } else {
        lset lane_ends $index $x2
    }
    dict set lanes $net [list $index $x1 $x2]
}
proc lane_y {index} {
    return [expr {$::lane_base + $index * $::lane_pitch}]
}
puts "sample_switch: [dict size $lanes] nets on [llength $lane_ends] lanes"

# Draw the lanes and the metal2 stubs up to them
dict for {net lane} $lanes {
    lassign $lane index x1 x2
    set y [lane_y $index]
    paint_box metal3 $x1 [expr {$y - $lane_width / 2}] $x2 [expr {$y + $lane_width / 2}]
    foreach point [dict get $stubs $net] {
        lassign $point x from
        if {$from eq "cap"} continue
        paint_box metal2 [expr {$x - $stub_width / 2}] [expr {$from - 0.16}] \
            [expr {$x + $stub_width / 2}] [expr {$y + 0.185}]
        square via2 $x $y 0.28
    }
}

# Place the capacitor above the lanes and strap its plates down
set lanes_top [expr {[lane_y [expr {[llength $lane_ends] - 1}]] + $lane_width / 2}]
set cap_y [expr {$lanes_top + $cap_clearance + 7.2}]
box values [dbu $cap_x] [dbu $cap_y] [dbu $cap_x] [dbu $cap_y]
getcell sample_switch_cap child 0 0 parent [dbu $cap_x] [dbu $cap_y]
select clear
foreach net {boost bottom} x [list $strap_x $bottom_strap_x] width [list $strap_width 0.48] top {-6.3 -6.6} {
    set y [lane_y [lindex [dict get $lanes $net] 0]]
    paint_box metal4 [expr {$x - $width / 2}] [expr {$y - 0.2}] [expr {$x + $width / 2}] [expr {$cap_y + $top}]
    square via3 $x $y 0.32
}
puts "sample_switch: capacitor strapped to boost and bottom"

# Label the ports and the probed nets on their lanes or straps
foreach net [concat $ports $probed] {
    if {[dict exists $straps $net]} {
        lassign [dict get $straps $net] x1 x2 y
        box values [dbu $x1] [dbu [expr {$y - 0.16}]] [dbu $x2] [dbu [expr {$y + 0.16}]]
        label $net FreeSans 0 0 0 0 c metal2
        port make
        continue
    }
    lassign [dict get $lanes $net] index x1 x2
    set y [lane_y $index]
    box values [dbu $x1] [dbu [expr {$y - $lane_width / 2}]] [dbu [expr {$x1 + $lane_width}]] \
        [dbu [expr {$y + $lane_width / 2}]]
    label $net FreeSans 0 0 0 0 c metal3
    if {$net in $ports} {
        port make
    }
}

# Order the ports as the schematic's subcircuit line
set index 1
foreach name $ports {
    port $name index $index
    incr index
}

# Write the GDS
select top cell
set bounds [box values]
set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
puts "sample_switch: size $width x $height um, [format %.0f [expr {$width * $height}]] um2"
gds write build/layout/sample_switch.gds
puts "sample_switch: wrote build/layout/sample_switch.gds"
quit -noprompt
