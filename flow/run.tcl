# Stock OpenROAD flow of the SAR control

set started [clock milliseconds]
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root flow figures.tcl]

proc elapsed {} {
    return [format "%.0f s" [expr {([clock milliseconds] - $::started) / 1000.0}]]
}

proc tail_of {path count} {
    if {![file readable $path]} {
        return ""
    }
    return [join [lrange [split [string trimright [read_text $path]] "\n"] end-[expr {$count - 1}] end] "\n"]
}

# Check the tools and the kit
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}
if {![info exists ::env(FLOW_HOME)]} {
    set ::env(FLOW_HOME) /opt/orfs/flow
}
set flow_home $::env(FLOW_HOME)
if {![file readable $flow_home/Makefile]} {
    fail "no OpenROAD-flow-scripts Makefile under $flow_home"
}
foreach tool {make yosys openroad} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
set kit_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set corners [dict create \
    slow $kit_liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib \
    fast $kit_liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib]
dict for {corner liberty} $corners {
    if {![file readable $liberty]} {
        fail "no $corner Liberty $liberty"
    }
}

# Start from an empty work folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $::env(SIGNOFF_DIR)]
} else {
    set work [file normalize build/flow]
}
set orfs $work/orfs
file delete -force $orfs
file mkdir $orfs
set log $orfs/make.log
set variant sky130hd/sar_control/base
set logs $orfs/logs/$variant
set reports $orfs/reports/$variant
set results $orfs/results/$variant
puts "flow: work folder $orfs"

# Keep an outer make's job server away from the flow
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEFILES} {
    unset -nocomplain ::env($name)
}

# Run the flow and name each step as it starts
set command [list make -C $flow_home DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$orfs finish]
set output [open $log w]
set pipe [open "|$command 2>@1" r]
while {[gets $pipe line] >= 0} {
    puts $output $line
    if {[regexp {^Running \S+, stage (\S+)$} $line -> step]} {
        puts "flow: $step ([elapsed])"
        flush stdout
    }
}
close $output
if {[catch {close $pipe}]} {
    puts stderr [tail_of $log 30]
    fail "the flow failed, see $log"
}
puts "flow: finished ([elapsed])"

# Read the final routing's violations from the router's log, its metrics and its report
set route_violations [route_violations $logs/5_2_route.log $logs/5_2_route.json $reports/5_route_drc.rpt]

# Report the size of the block
set final_metrics [read_text $logs/6_report.json]
foreach {key name} {
    finish__design__instance__count__stdcell cells
    finish__design__instance__count__class:tap_cell taps
    finish__design__die__area die
} {
    if {![regexp "\"$key\"\\s*:\\s*(\[0-9.eE+-\]+)" $final_metrics -> value]} {
        fail "no $key in $logs/6_report.json"
    }
    set size($name) $value
}
puts "flow: $size(cells) cells of which $size(taps) taps, die $size(die) um2"

# Time the routed database at each corner on its own
set ::env(SLACK_ODB) $results/6_final.odb
set ::env(SLACK_SPEF) $results/6_final.spef
set ::env(SLACK_SDC) $root/flow/constraint.sdc
set setups {}
set holds {}
dict for {corner liberty} $corners {
    puts "flow: timing at $corner ([elapsed])"
    flush stdout
    set ::env(SLACK_LIBERTY) $liberty
    set sta_log $orfs/slack_$corner.log
    if {[catch {exec openroad -no_init -exit -threads 1 $root/flow/slack.tcl >& $sta_log}]} {
        puts stderr [tail_of $sta_log 20]
        fail "timing at $corner failed, see $sta_log"
    }
    lassign [corner_slack $sta_log] setup hold
    puts "flow: $corner setup $setup ns, hold $hold ns"
    lappend setups $setup
    lappend holds $hold
    set delays($corner) [output_delays $sta_log]
    set comp_slacks($corner) [comp_slack $sta_log]
}

# Take the worst of the corners
set setup_slack [worst_slack $setups]
set hold_slack [worst_slack $holds]

# Print the figures
puts "flow: done ([elapsed])"
puts "route_violations = $route_violations"
puts "setup_slack_ns = $setup_slack"
puts "hold_slack_ns = $hold_slack"
foreach corner [dict keys $corners] {
    dict for {name value} $delays($corner) {
        puts "${corner}_clk_to_${name}_ns = $value"
    }
    puts "${corner}_comp_slack_ns = $comp_slacks($corner)"
}
