#!/usr/bin/env tclsh
# Model against transistors on six DC conversions

source [file join [file dirname [info script]] blocks.tcl]

# Read the options
set die_seeds {}
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        --die-seeds {
            set arguments [lassign $arguments list]
            set die_seeds [split $list ,]
            foreach die_seed $die_seeds {
                if {![string is digit -strict $die_seed] || $die_seed < 1} {
                    fail "--die-seeds takes whole numbers of at least 1 with commas between them, not '$list'"
                }
            }
        }
        default {
            fail "unknown option '$option' (the only option is --die-seeds N,N,...)"
        }
    }
}

setup_corner

# Run a script with its printed figures renamed
# The block decks print their figures, so the corner's own in a mismatch run are kept apart by a prefix.
proc with_prefix {prefix script} {
    rename ::puts ::plain_puts
    proc ::puts {args} [format {
        if {[llength $args] == 1} {
            set args [list "%s[lindex $args 0]"]
        }
        ::plain_puts {*}$args
    } $prefix]
    catch {uplevel 1 $script} result options
    rename ::puts {}
    rename ::plain_puts ::puts
    return -options $options $result
}

# Find the model's transitions into 512, 544 and 800
# Each bracket spans 16 LSB either side of the ideal transition, and 16 steps narrow it to 0.0005 LSB.
proc model_transitions {parameter_file lsb} {
    set transitions {}
    foreach target {512 544 800} {
        say "bisecting the model's transition into $target, [file tail $parameter_file]"
        set ideal [expr {($target - 512)*$lsb}]
        lappend transitions [bisect_transition [list model_code $parameter_file bisection 1] $target \
            [expr {$ideal - 16*$lsb}] [expr {$ideal + 16*$lsb}] 16]
    }
    return $transitions
}

proc model_lsb {parameter_file name} {
    return [number [printed_figures [run_model $name [list +params=$parameter_file +mode=dc +vin=0 +count=1 +noise=0]]] lsb_v model]
}

# Take the model's parameters
# At a mismatch sample, sample k takes the k-th die seed in place of signoff's seed, every model
# parameter comes from the converter's own die, and the corner's parameters with no mismatch
# give the transitions that the die shifts.
set mismatch [mismatch_switch $header]
if {$mismatch} {
    if {![string is digit -strict $seed] || $seed < 1} {
        fail "signoff turned the kit's mismatch on with no sample number (SIGNOFF_SEED '$seed')"
    }
    if {$seed > [llength $die_seeds]} {
        fail "sample $seed has no die seed, because --die-seeds lists [llength $die_seeds]"
    }
    set die_seed [lindex $die_seeds [expr {$seed - 1}]]
    puts "die_seed = $die_seed"
    say "sample $seed is the converter's own die at seed $die_seed"
    set signoff_header $header
    set header [write_header $signoff_header [file join $work nominal_header.spice] $die_seed 0]
    set nominal_file [with_prefix nominal_ {block_parameters 1.0}]
    set nominal_lsb [model_lsb $nominal_file nominal_lsb]
    set nominal_transitions [model_transitions $nominal_file $nominal_lsb]
    set header [write_header $signoff_header [file join $work die_header.spice] $die_seed 1]
    lassign [die_parameters] parameter_file die_marks
} else {
    set parameter_file [block_parameters 1.0]
}

# Place each input half an LSB either side of a transition, on the model's own LSB
set lsb [model_lsb $parameter_file lsb]
say [format "model LSB %.4f mV" [expr {$lsb*1e3}]]
puts [format "model_lsb_mv = %.5f" [expr {$lsb*1e3}]]
set transitions [model_transitions $parameter_file $lsb]
set inputs {}
set input_targets {}
set input_transitions {}
foreach target {512 544 800} transition $transitions {
    say [format "model transition into %d at %+.6f mV" $target [expr {$transition*1e3}]]
    puts [format "transition_%d_mv = %.6f" $target [expr {$transition*1e3}]]
    lappend inputs [expr {$transition - 0.5*$lsb}] [expr {$transition + 0.5*$lsb}]
    lappend input_targets $target $target
    lappend input_transitions $transition $transition
}

# Show how far the die moves the transitions
if {$mismatch} {
    set offset_v [number [printed_figures [read_file $parameter_file]] comparator_offset_v die.params]
    puts [format "die_comparator_offset_lsb = %.4f" [expr {$offset_v/$lsb}]]
    say [format "die comparator offset %+.4f mV, %+.4f LSB, which moves each transition by about %+.4f LSB" \
        [expr {$offset_v*1e3}] [expr {$offset_v/$lsb}] [expr {-$offset_v/$lsb}]]
    foreach target {512 544 800} transition $transitions nominal $nominal_transitions {
        set shift [expr {($transition - $nominal)/$lsb}]
        say [format "transition into %d moved %+.4f LSB from the corner with no mismatch" $target $shift]
        puts [format "transition_%d_shift_lsb = %.4f" $target $shift]
    }
}

# Convert on the transistors
set overrides {}
foreach index {1 2 3 4 5 6} input $inputs {
    lappend overrides vin$index [format %.12e $input]
}
set converter [run_deck agreement $overrides]
if {$mismatch} {
    set converter_marks [die_marks $converter agreement]
    if {[lindex $converter_marks 0] == [lindex $converter_marks 1]} {
        fail "the converter's input pair drew equal thresholds, so the kit's mismatch is off"
    }
    same_die $converter_marks $die_marks "the die decks"
}

# Convert the same inputs on the model, noise off
# The transistor run is noiseless, because ngspice's devices are silent in transient.
set transistor_codes {}
set model_codes {}
foreach index {1 2 3 4 5 6} input $inputs target $input_targets transition $input_transitions {
    set converted [number $converter input_$index agreement]
    if {abs($converted - $input) > 1e-9} {
        fail "agreement converted $converted V as input $index, not $input V"
    }
    set transistor_code [number $converter code_$index agreement]
    if {$transistor_code != round($transistor_code)} {
        fail "agreement printed code_$index = $transistor_code, not a whole code"
    }
    set transistor_code [expr {int(round($transistor_code))}]
    set model_code [model_code $parameter_file dc_$index 0 $input]
    set distance [distance_lsb $converted $transition $lsb]
    say [format "input %+.6f mV, %+.4f LSB from the transition into %d: transistors %d, model %d" \
        [expr {$converted*1e3}] $distance $target $transistor_code $model_code]
    puts [format "distance_%d_lsb = %.4f" $index $distance]
    puts "transistor_code_$index = $transistor_code"
    puts "model_code_$index = $model_code"
    lappend transistor_codes $transistor_code
    lappend model_codes $model_code
}
puts "code_diff_max_lsb = [worst_difference $transistor_codes $model_codes]"
