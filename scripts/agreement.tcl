#!/usr/bin/env tclsh
# Model against transistors on six DC conversions

source [file join [file dirname [info script]] blocks.tcl]

set model_binary [file join $root build model model_bench]
if {![file executable $model_binary]} {
    fail "$model_binary is not built (make all)"
}

setup_corner
set parameter_file [block_parameters 1.0]

# Place each input at the centre of its code on the model's own LSB
set log [file join $work model_lsb.log]
if {[catch {exec $model_binary +params=$parameter_file +mode=dc +vin=0 +count=1 +noise=0 > $log 2>@ stderr} message]} {
    fail "the model failed at 0 V (see $log): $message"
}
set stream [open $log]
set text [read $stream]
close $stream
if {![regexp -line {^\s*lsb_v\s*=\s*(\S+)\s*$} $text -> lsb] || ![string is double -strict $lsb]} {
    fail "the model printed no lsb_v (see $log)"
}
say [format "model LSB %.4f mV" [expr {$lsb*1e3}]]

# Convert on the transistors
set converter [run_deck agreement [list lsb $lsb]]

# Convert the same inputs on the model, noise off
# The transistor run is noiseless, because ngspice's devices are silent in transient.
set worst -1
for {set index 1} {$index <= 6} {incr index} {
    set transistor_code [number $converter code_$index agreement]
    set input [number $converter input_$index agreement]
    set log [file join $work model_dc_$index.log]
    if {[catch {exec $model_binary +params=$parameter_file +mode=dc +vin=$input +count=1 +noise=0 +seed=1 > $log 2>@ stderr} message]} {
        fail "the model failed on input $input V (see $log): $message"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    set codes [regexp -all -inline -line {^\s*code\s*=\s*(\d+)\s*$} $text]
    if {[llength $codes] != 2} {
        fail "the model printed [expr {[llength $codes]/2}] codes for input $input V, not one (see $log)"
    }
    set model_code [lindex $codes 1]
    set difference [expr {abs($transistor_code - $model_code)}]
    say [format "input %+.6f V: transistors %d, model %d" $input [expr {int($transistor_code)}] $model_code]
    puts "transistor_code_$index = [expr {int($transistor_code)}]"
    puts "model_code_$index = $model_code"
    set worst [expr {max($worst, $difference)}]
}
puts "code_diff_max_lsb = [expr {int($worst)}]"
