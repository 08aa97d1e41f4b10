#!/usr/bin/env tclsh
# Logic bench and reset test

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic_bench]
}

set rtl [file join $root rtl sar_control.sv]
set model [list [file join $root model sar_analog_model.sv] [file join $root model sar_adc_model.sv]]
set bench [file join $root model logic_bench.sv]
set reset_test [file join $root model reset_test.sv]
set params [file join $root tests cases model_ideal.params]

proc fail {message} {
    puts stderr "logic: error: $message"
    exit 1
}

# Run a tool into its log, and stop with the log's tail if it fails
proc run {step log args} {
    puts "logic: $step"
    flush stdout
    if {[catch {exec {*}$args >& $log} message]} {
        if {[file exists $log]} {
            set stream [open $log]
            set lines [split [string trimright [read $stream]] \n]
            close $stream
            puts stderr [join [lrange $lines end-19 end] \n]
        }
        fail "$step failed: [lindex [split $message \n] 0]"
    }
}

# Echo a run's own lines and return its one value of each figure
proc figures {log prefix names} {
    set stream [open $log]
    set text [read $stream]
    close $stream
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (-?\d+(\.\d+)?)$} $line -> name value] && $name in $names} {
            dict lappend values $name $value
        } elseif {[string match "${prefix}*" $line] || [string match "model:*" $line]} {
            puts $line
        }
    }
    set result {}
    foreach name $names {
        set count [expr {[dict exists $values $name] ? [llength [dict get $values $name]] : 0}]
        if {$count != 1} {
            fail "$log prints $name $count times, once expected"
        }
        lappend result $name [dict get $values $name]
    }
    return $result
}

foreach source [list $rtl {*}$model $bench $reset_test $params] {
    if {![file readable $source]} {
        fail "cannot read $source"
    }
}
file mkdir $work

# Build the logic bench from the sources every time
set objects [file join $work logic_bench_obj]
file delete -force $objects
run "building the logic bench with Verilator" [file join $work logic_bench_build.log] \
    verilator --binary --timing --no-sched-zero-delay -O2 --build-jobs 1 --timescale 1ns/1ps \
    --top-module logic_bench -I[file join $root model] -Mdir $objects -o logic_bench $rtl {*}$model $bench

# Run it with the ideal array and noise off
set bench_log [file join $work logic_bench.log]
run "running the logic bench" $bench_log \
    [file join $objects logic_bench] +params=$params +seed=1 +noise=0
set bench_figures [figures $bench_log "logic_bench:" \
    {bench_failures release_hold_min_ns release_hold_max_ns release_valid_min_ns release_valid_max_ns}]

# Build and run the reset test in Icarus
set vvp_file [file join $work reset_test.vvp]
file delete -force $vvp_file
run "building the reset test with Icarus" [file join $work reset_test_build.log] \
    iverilog -g2012 -s reset_test -o $vvp_file $reset_test $rtl
set reset_log [file join $work reset_test.log]
run "running the reset test" $reset_log vvp -N $vvp_file
set reset_figures [figures $reset_log "reset_test:" {reset_unknown_outputs reset_wrong_values}]

foreach {name value} [list {*}$bench_figures {*}$reset_figures] {
    puts "$name = $value"
}
