#!/usr/bin/env tclsh
# Model against transistors on six DC conversions

source [file join [file dirname [info script]] blocks.tcl]

setup_corner
set parameter_file [block_parameters 1.0]

# Place each input at the centre of its code on the model's own LSB
set lsb [number [printed_figures [run_model lsb [list +params=$parameter_file +mode=dc +vin=0 +count=1 +noise=0]]] lsb_v model]
say [format "model LSB %.4f mV" [expr {$lsb*1e3}]]

# Convert on the transistors
set converter [run_deck agreement [list lsb $lsb]]

# Convert the same inputs on the model, noise off
# The transistor run is noiseless, because ngspice's devices are silent in transient.
set worst -1
for {set index 1} {$index <= 6} {incr index} {
    set transistor_code [number $converter code_$index agreement]
    set input [number $converter input_$index agreement]
    set text [run_model dc_$index [list +params=$parameter_file +mode=dc +vin=$input +count=1 +noise=0 +seed=1]]
    set codes [regexp -all -inline -line {^\s*code\s*=\s*(\d+)\s*$} $text]
    if {[llength $codes] != 2} {
        fail "the model printed [expr {[llength $codes]/2}] codes for input $input V, not one (see [file join $work model_dc_$index.log])"
    }
    set model_code [lindex $codes 1]
    set difference [expr {abs($transistor_code - $model_code)}]
    say [format "input %+.6f V: transistors %d, model %d" $input [expr {int($transistor_code)}] $model_code]
    puts "transistor_code_$index = [expr {int($transistor_code)}]"
    puts "model_code_$index = $model_code"
    set worst [expr {max($worst, $difference)}]
}
puts "code_diff_max_lsb = [expr {int($worst)}]"
