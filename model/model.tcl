#!/usr/bin/env tclsh
# Converter model at one corner and sample

source [file join [file dirname [info script]] blocks.tcl]

# Read the options
set bridge_scale 1.0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --bridge-scale {
            set arguments [lassign $arguments bridge_scale]
            if {![string is double -strict $bridge_scale] || $bridge_scale < 0} {
                fail "--bridge-scale takes a factor of zero or more, not '$bridge_scale'"
            }
        }
        default {
            fail "unknown option '$option' (the only option is --bridge-scale FACTOR)"
        }
    }
}

setup_corner

# Keep the corner's environment, so the bridge sweep can rerun this corner and sample
set stream [open [file join $work corner.env] w]
foreach name [lsort [array names env SIGNOFF_*]] {
    puts $stream "$name=$env($name)"
}
close $stream

set parameter_file [block_parameters $bridge_scale]

# Run a project script and return its figures, or the reason it gave for refusing its record
proc run_script {name arguments} {
    global root work
    set log [file join $work $name.log]
    set errors [file join $work $name.err]
    set refused [catch {exec python3 [file join $root analysis $name.py] {*}$arguments > $log 2> $errors}]
    set stream [open $errors]
    set progress [string trim [read $stream]]
    close $stream
    puts stderr $progress
    if {$refused} {
        return [list 0 [lindex [split $progress \n] end]]
    }
    return [list 1 [printed_figures [read_file $log]]]
}

# Convert a sine near Nyquist, with its own noise seed for each sample
set sine_record [file join $work sine_codes.log]
set sine [printed_figures [run_model sine [list +params=$parameter_file +mode=sine +out=$sine_record +seed=[expr {2*$seed + 1}] +noise=1]]]
set full_scale [number $sine full_scale_v model]
set lsb [number $sine lsb_v model]
lassign [run_script spectrum [list $sine_record --name code --count 4096 --bin 2011]] read spectrum
if {!$read} {
    fail "analysis/spectrum.py refused the sine record: $spectrum"
}

# Convert a slow full-scale ramp for code density
set ramp_record [file join $work ramp_codes.txt]
set ramp [printed_figures [run_model ramp [list +params=$parameter_file +mode=ramp +out=$ramp_record +count=65536 +seed=[expr {2*$seed + 2}] +noise=1]]]
set start [number $ramp ramp_start_v model]
set step [number $ramp ramp_step_v model]
lassign [run_script linearity [list $ramp_record --start=$start --step=$step --bits 10]] read linearity

# Print the figures
# A ramp record that code density refuses, such as one that is not monotonic, leaves DNL, INL and
# offset without a figure, so their rows fail while SNDR is still reported.
puts [format "full_scale_v = %.6f" $full_scale]
puts [format "lsb_mv = %.5f" [expr {$lsb*1e3}]]
foreach name {sndr_db sfdr_db thd_db} {
    puts [format "%s = %.3f" $name [number $spectrum $name spectrum]]
}
if {!$read} {
    puts "note: code density refused the ramp record ($linearity), so DNL, INL and offset have no figure"
    exit 0
}
foreach name {dnl_max_lsb inl_max_lsb offset_lsb inl_sawtooth_rms_lsb} {
    puts [format "%s = %.4f" $name [number $linearity $name linearity]]
}
puts [format "missing_codes = %d" [expr {int([number $linearity missing_codes linearity])}]]
