#!/usr/bin/env tclsh
# Gate-level Verilog to a SPICE netlist of kit cells

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Turn a Verilog net into a SPICE node name
proc node_name {net} {
    set net [string trim $net]
    if {[regexp {^\\(\S+)$} $net -> escaped]} {
        set net $escaped
    }
    if {[regexp {^(.*)\[(\d+)\]$} $net -> base bit]} {
        set net "${base}_$bit"
    }
    regsub -all {[^A-Za-z0-9_]} $net _ net
    if {[regexp {^_} $net]} {
        set net "n$net"
    }
    return [string tolower $net]
}

# Expand a port declaration into its bits, most significant first
proc port_bits {name range} {
    if {$range eq ""} {
        return [list $name]
    }
    regexp {\[(\d+):(\d+)\]} $range -> high low
    set bits {}
    set step [expr {$high >= $low ? -1 : 1}]
    for {set bit $high} {$bit != $low + $step} {incr bit $step} {
        lappend bits "$name\[$bit\]"
    }
    return $bits
}

if {[llength $argv] != 4} {
    fail "usage: gates_to_spice.tcl GATES.v KIT_CELLS.spice MODULE OUT.spice"
}
lassign $argv verilog_path kit_path module_name out_path

# Read the kit's pin orders
# Yosys's own write_spice takes the pin order from Liberty and drops the supplies, so pins are mapped
# by name onto each cell's .subckt line in the kit's SPICE library instead.
set pin_order [dict create]
foreach line [split [read_text $kit_path] "\n"] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set pin_order [string tolower $cell] [regexp -all -inline {\S+} $pins]
    }
}
if {[dict size $pin_order] == 0} {
    fail "no .subckt line in $kit_path"
}

# Take the module's body
set text [read_text $verilog_path]
regsub -all {/\*.*?\*/} $text {} text
regsub -all {//[^\n]*} $text {} text
if {![regexp "module\\s+$module_name\\s*\\((\[^)\]*)\\)\\s*;(.*?)\\mendmodule" $text -> header body]} {
    fail "no module $module_name in $verilog_path"
}

# Collect the ports in header order
set ports {}
set directions [dict create]
foreach statement [split $body ";"] {
    if {[regexp {^\s*(input|output)\s+(\[\d+:\d+\])?\s*(\S+)\s*$} $statement -> direction range name]} {
        dict set directions $name [list $direction $range]
    }
}
foreach name [regexp -all -inline {[^\s,]+} $header] {
    if {![dict exists $directions $name]} {
        fail "port $name has no direction"
    }
    lassign [dict get $directions $name] direction range
    foreach bit [port_bits $name $range] {
        lappend ports [node_name $bit]
    }
}

# Merge the nets that assign joins, keeping a port's name
set alias [dict create]
foreach statement [split $body ";"] {
    if {![regexp {^\s*assign\s+(.+?)\s*=\s*(.+?)\s*$} $statement -> left right]} {
        continue
    }
    if {[regexp {'} $right]} {
        fail "assign of a constant to $left: map constants to tie cells before writing the netlist"
    }
    set left [node_name $left]
    set right [node_name $right]
    if {[lsearch -exact $ports $right] >= 0} {
        if {[lsearch -exact $ports $left] >= 0} {
            fail "ports $left and $right are joined; a buffer is needed between them"
        }
        dict set alias $left $right
    } else {
        dict set alias $right $left
    }
}

proc resolve {node} {
    global alias
    set seen 0
    while {[dict exists $alias $node]} {
        set node [dict get $alias $node]
        if {[incr seen] > 1000} {
            fail "assign loop at $node"
        }
    }
    return $node
}

# Write one instance a cell
set supplies {VGND vss VNB vss VPB vdd VPWR vdd}
set lines {}
set count 0
foreach statement [split $body ";"] {
    set statement [string trim $statement]
    if {$statement eq "" || [regexp {^(input|output|wire|assign)\M} $statement]} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $statement -> cell instance connections]} {
        fail "cannot read the statement: [string range $statement 0 80]"
    }
    set cell [string tolower $cell]
    if {![dict exists $pin_order $cell]} {
        fail "cell $cell is not in the kit's SPICE library"
    }
    set nets [dict create]
    foreach {whole pin net} [regexp -all -inline {\.(\w+)\s*\(([^)]*)\)} $connections] {
        dict set nets $pin [string trim $net]
    }
    set nodes {}
    foreach pin [dict get $pin_order $cell] {
        if {[dict exists $supplies $pin]} {
            lappend nodes [dict get $supplies $pin]
        } elseif {[dict exists $nets $pin] && [dict get $nets $pin] ne ""} {
            lappend nodes [resolve [node_name [dict get $nets $pin]]]
        } else {
            lappend nodes "open_[node_name $instance]_[string tolower $pin]"
        }
    }
    lappend lines "x[node_name $instance] [join $nodes] $cell"
    incr count
}
if {$count == 0} {
    fail "no cell instance in $module_name"
}

set channel [open $out_path w]
puts $channel "* Synthesised $module_name on kit cells"
puts $channel "* Generated from $verilog_path by flow/gates_to_spice.tcl (make gates); do not edit."
puts $channel ".subckt $module_name [join $ports] vdd vss"
puts $channel [join $lines "\n"]
puts $channel ".ends $module_name"
close $channel
puts "gates_to_spice: $count cells written to $out_path"
