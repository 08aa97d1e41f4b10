# Timing of the routed SAR control at one corner

# Check the inputs
foreach name {SLACK_LIBERTY SLACK_ODB SLACK_SPEF SLACK_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "slack: $name is unset or names no readable file"
        exit 1
    }
}

# Load one corner and the routed database
read_liberty $::env(SLACK_LIBERTY)
read_db $::env(SLACK_ODB)
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SLACK_SPEF)

# Apply the 5% derate here as well, so the figures never rest on the SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Stop on unconstrained endpoints or timing loops
sta::redirect_string_begin
check_setup -verbose
set setup_issues [string trim [sta::redirect_string_end]]
if {$setup_issues ne ""} {
    puts stderr "slack: check_setup reports\n$setup_issues"
    exit 1
}

# Stop on a loaded net without parasitics
# Drivers with no load (unused adder sums, the tree's dummy loads) are left out of the SPEF and are harmless.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set bare 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set loads 1
    set pin [get_pins -quiet $name]
    if {$pin ne ""} {
        set net [get_nets -quiet -of_objects $pin]
        set loads [expr {$net in {"" NULL} ? 0 : [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]}]
    }
    if {$loads > 0} {
        puts stderr "slack: driver $name has loads and no parasitics"
        incr bare
    }
}
if {$bare > 0} {
    exit 1
}

# Report the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach value [list $setup $hold] {
    if {![string is double -strict $value] || abs($value) > 1e-3} {
        puts stderr "slack: no constrained path gives a slack ($value)"
        exit 1
    }
}
puts [format "corner_setup_slack_ns = %.4f" [expr {$setup * 1e9}]]
puts [format "corner_hold_slack_ns = %.4f" [expr {$hold * 1e9}]]

# Report the setup slack of the comparator's decision, which sets the shortest high phase of clk
set comp_paths [find_timing_paths -from [get_ports comp] -path_delay max]
if {[llength $comp_paths] == 0} {
    puts stderr "slack: no timed path from comp"
    exit 1
}
puts [format "corner_comp_slack_ns = %.4f" [get_property [lindex $comp_paths 0] slack]]

# Report the arrival of code and valid after the clock edge that loads them
# Paths start at the clock pin of the register behind each port, so that the reset arcs of pd and
# rst_n, which no clock edge launches, stay out of these figures.
foreach port [get_ports {code[*] valid}] {
    set name [get_full_name $port]
    set pin [get_pins -of_objects [get_nets $name] -filter "direction == output"]
    set clock_pins {}
    for {set step 0} {$step < 8} {incr step} {
        set cell [get_cells -of_objects $pin]
        set clock_pins [get_pins -quiet -of_objects $cell -filter "is_clock == 1"]
        set inputs [get_pins -of_objects $cell -filter "direction == input"]
        if {[llength $clock_pins] > 0 || [llength $inputs] != 1} {
            break
        }
        set pin [get_pins -of_objects [get_nets -of_objects $inputs] -filter "direction == output"]
    }
    if {[llength $clock_pins] != 1} {
        puts stderr "slack: no single register drives $name"
        exit 1
    }
    foreach kind {min max} {
        foreach path_end [find_timing_paths -from $clock_pins -to $port -path_delay $kind -group_path_count 4 -endpoint_path_count 4] {
            set arrival [get_property [lindex [get_property $path_end points] end] arrival]
            puts [format "output_arrival %s %s %.4f" $name $kind $arrival]
        }
    }
}
