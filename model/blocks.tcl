# Block simulations for the converter model

set root [file normalize [file join [file dirname [info script]] ..]]

proc say {text} {
    puts stderr "model: $text"
}

proc fail {text} {
    puts stderr "model: error: $text"
    exit 1
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set, so the block simulations have no corner"
    }
    return $env($name)
}

# Read the corner from signoff and prepare the work folder
proc setup_corner {} {
    global env work header netlist cells temperature vrefp vrefn vcm seed corner
    set work [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set corner [environment SIGNOFF_CORNER]
    set temperature [environment SIGNOFF_TEMP]
    set vrefp [environment SIGNOFF_VREFP]
    set vrefn [environment SIGNOFF_VREFN]
    set vcm [environment SIGNOFF_VCMREF]
    set seed 0
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        set seed $env(SIGNOFF_SEED)
    }
    file mkdir $work

    # List the cells that the netlist brings
    if {[catch {open $netlist} stream]} {
        fail "cannot read $netlist"
    }
    set cells {}
    foreach line [split [read $stream] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} {
            lappend cells [string tolower $cell]
        }
    }
    close $stream

    # Start ngspice as signoff does
    set init [open [file join $work .spiceinit] w]
    puts $init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $init
}

# Write a deck onto this corner's models and cells
# Includes of cells that the netlist brings give way to the header and the netlist, other includes
# are read in place, and $ROOT is the project's root. Each override replaces one .param line.
proc expand_lines {lines folder overrides placed_name replaced_name} {
    global root header netlist cells
    upvar $placed_name placed $replaced_name replaced
    set output {}
    foreach line $lines {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]} {
            set cell [file rootname [file tail $path]]
            if {[string match ../spice/* $path] && [string tolower $cell] in $cells} {
                if {!$placed} {
                    lappend output ".include $header" ".include $netlist"
                    set placed 1
                }
                continue
            }
            if {[file pathtype $path] eq "relative"} {
                set path [file normalize [file join $folder $path]]
                if {[catch {open $path} stream]} {
                    fail "cannot read the included $path"
                }
                set included [split [read $stream] \n]
                close $stream
                lappend output "* from $path"
                lappend output {*}[expand_lines $included [file dirname $path] $overrides placed replaced]
                continue
            }
        }
        foreach {parameter value} $overrides {
            if {[regexp "^\\.param\\s+$parameter=" $line]} {
                set line ".param $parameter=$value"
                lappend replaced $parameter
            }
        }
        lappend output [string map [list {$ROOT} $root] $line]
    }
    return $output
}

proc make_deck {name overrides} {
    global root work
    set source [file join $root bench $name.sp]
    if {[catch {open $source} stream]} {
        fail "cannot read $source"
    }
    set lines [split [read $stream] \n]
    close $stream
    set placed 0
    set replaced {}
    set output [list [lindex $lines 0]]
    lappend output {*}[expand_lines [lrange $lines 1 end] [file dirname $source] $overrides placed replaced]
    if {!$placed} {
        fail "$source includes none of the project's cells"
    }
    foreach {parameter value} $overrides {
        if {$parameter ni $replaced} {
            fail "$source has no .param $parameter to set"
        }
    }
    set deck [file join $work $name.sp]
    set stream [open $deck w]
    puts $stream [join $output \n]
    close $stream
    return $deck
}

# Read a file whole
proc read_file {path} {
    if {[catch {open $path} stream]} {
        fail "cannot read $path"
    }
    set text [read $stream]
    close $stream
    return $text
}

# Collect what a run printed as name = value
proc printed_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+?)\s*$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Run the model's testbench and return its log's text
proc run_model {name arguments {quiet 0}} {
    global root work
    set binary [file join $root build model model_bench]
    if {![file executable $binary]} {
        fail "$binary is not built (make all)"
    }
    set log [file join $work model_$name.log]
    if {!$quiet} {
        say "running the model, $name"
    }
    if {[catch {exec $binary {*}$arguments > $log 2>@ stderr} message]} {
        fail "the model's $name run failed (see $log): $message"
    }
    return [read_file $log]
}

# Run a deck and return what it printed as name = value
proc run_deck {name {overrides {}}} {
    global work
    set deck [make_deck $name $overrides]
    set log [file join $work $name.log]
    say "running $name"
    set started [clock milliseconds]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        fail "ngspice failed on $name (see $log): [lindex [split $message \n] 0]"
    }
    set text [read_file $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b} $line]} {
            fail "ngspice reported '$line' on $name (see $log)"
        }
    }
    say "$name took [expr {([clock milliseconds] - $started)/1000.0}] s"
    return [printed_figures $text]
}

proc number {figures key source} {
    if {![dict exists $figures $key]} {
        fail "$source printed no $key"
    }
    set value [dict get $figures $key]
    if {![string is double -strict $value]} {
        fail "$source printed $key = '$value', not a number"
    }
    return $value
}

# Solve the normal equations of a least-squares fit
proc fit {rows targets} {
    set size [llength [lindex $rows 0]]
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i]*[lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i]*$target}]
        }
        lappend line $sum
        lappend matrix $line
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-30} {
            fail "the sampler fit is singular"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {[lindex $matrix $i $column]/[lindex $matrix $column $column]}]
            for {set j $column} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor*[lindex $matrix $column $j]}]
            }
        }
    }
    set solution {}
    for {set i 0} {$i < $size} {incr i} {
        lappend solution [expr {[lindex $matrix $i $size]/[lindex $matrix $i $i]}]
    }
    return $solution
}

# Rms residual of a fit and the largest target it fits
proc fit_quality {rows targets coefficients} {
    set residual 0.0
    set largest 0.0
    foreach row $rows target $targets {
        set estimate 0.0
        foreach value $row coefficient $coefficients {
            set estimate [expr {$estimate + $value*$coefficient}]
        }
        set residual [expr {$residual + ($target - $estimate)**2}]
        set largest [expr {max($largest, abs($target))}]
    }
    return [list [expr {sqrt($residual/[llength $targets])}] $largest]
}

proc sampler_basis {level slope} {
    return [list 1.0 $level [expr {$level**2}] [expr {$level**3}] \
        $slope [expr {$slope*$level}] [expr {$slope*$level**2}]]
}

# Read the extracted bridge parasitic from the netlist
# It is the array's own capacitance from bridge_p to vss. The sweep adds a multiple of it.
proc bridge_parasitic {} {
    global netlist
    if {[catch {open $netlist} stream]} {
        fail "cannot read $netlist"
    }
    set text [read $stream]
    close $stream
    set inside 0
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+cdac\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            if {[lsort [list [string tolower $first] [string tolower $second]]] eq {bridge_p vss}} {
                set total [expr {$total + $value}]
                incr found
            }
        }
    }
    if {!$found} {
        fail "the netlist's cdac has no capacitance from bridge_p to vss, so the bridge sweep has no base"
    }
    return $total
}

# Read the one code that a model run printed
proc read_code {text source} {
    set codes [regexp -all -inline -line {^\s*code\s*=\s*(\S+)\s*$} $text]
    if {[llength $codes] != 2} {
        fail "$source printed [expr {[llength $codes]/2}] codes, not one"
    }
    set code [lindex $codes 1]
    if {![string is digit -strict $code]} {
        fail "$source printed code = '$code', not a whole number"
    }
    return [scan $code %d]
}

# Convert one DC input on the model, noise off
proc model_code {parameter_file name quiet input} {
    set text [run_model $name [list +params=$parameter_file +mode=dc +vin=$input +count=1 +noise=0 +seed=1] $quiet]
    return [read_code $text "the model's $name run"]
}

# Find the input at which the code first reaches a target
# code_at is a command that takes an input and returns its code. The bracket must hold the
# transition, and the midpoint of the last bracket is returned.
proc bisect_transition {code_at target low high steps} {
    if {![string is double -strict $low] || ![string is double -strict $high] || $low >= $high} {
        fail "the bracket of the transition into $target is '$low' to '$high'"
    }
    if {![string is digit -strict $steps] || $steps < 1} {
        fail "the bisection into $target needs a whole number of steps, not '$steps'"
    }
    set code [{*}$code_at $low]
    if {$code >= $target} {
        fail "the code is already $code at $low V, below the transition into $target"
    }
    set code [{*}$code_at $high]
    if {$code < $target} {
        fail "the code is only $code at $high V, above the transition into $target"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high)/2.0}]
        if {[{*}$code_at $middle] >= $target} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high)/2.0}]
}

# Signed distance of an input from a transition, in LSB
proc distance_lsb {input transition lsb} {
    foreach value [list $input $transition $lsb] {
        if {![string is double -strict $value]} {
            fail "the distance from a transition needs numbers, not '$value'"
        }
    }
    if {$lsb <= 0} {
        fail "the distance from a transition needs a positive LSB, not $lsb"
    }
    return [expr {($input - $transition)/$lsb}]
}

# Largest difference between two lists of codes
proc worst_difference {first second} {
    if {[llength $first] == 0 || [llength $first] != [llength $second]} {
        fail "[llength $first] codes cannot be compared with [llength $second]"
    }
    set worst 0
    foreach a $first b $second {
        if {![string is digit -strict $a] || ![string is digit -strict $b]} {
            fail "codes '$a' and '$b' are not whole numbers"
        }
        set worst [expr {max($worst, abs([scan $a %d] - [scan $b %d]))}]
    }
    return $worst
}

# Read the kit's mismatch switch from a header
proc mismatch_switch {path} {
    set lines [regexp -all -inline -line {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$} [read_file $path]]
    if {[llength $lines] != 2 || [lindex $lines 1] ni {0 1}} {
        fail "$path sets the kit's mismatch switch [expr {[llength $lines]/2}] times, not once to 0 or 1"
    }
    return [lindex $lines 1]
}

# Copy a header with its own seed and mismatch switch
# ngspice keeps the first seed option of a deck and warns about the others, so the seed is
# replaced in place rather than set again after the header.
proc write_header {source destination seed mismatch} {
    if {![string is digit -strict $seed] || $seed < 1} {
        fail "the die seed must be a whole number of at least 1, not '$seed'"
    }
    if {$mismatch ni {0 1}} {
        fail "the mismatch switch must be 0 or 1, not '$mismatch'"
    }
    mismatch_switch $source
    set text [read_file $source]
    set count [regsub -all -line {^(\.option\s.*\mseed\s*=\s*)\d+} $text "\\1$seed" text]
    if {$count != 1} {
        fail "$source sets the seed $count times, not once"
    }
    regsub -line {^\.param\s+MC_MM_SWITCH\s*=.*$} $text ".param MC_MM_SWITCH=$mismatch" text
    set stream [open $destination w]
    puts -nonewline $stream $text
    close $stream
    return $destination
}

proc level_basis {level} {
    return [list 1.0 $level [expr {$level**2}] [expr {$level**3}]]
}

# Read the kit's draws that a deck printed
# Two decks on one die print the same draws for the comparator's input pair, one array unit and the
# last interface device.
proc die_marks {figures source} {
    set marks {}
    for {set index 1} {$index <= 4} {incr index} {
        lappend marks [number $figures die_mark_$index $source]
    }
    return $marks
}

proc same_die {reference marks source} {
    foreach expected $reference found $marks index {1 2 3 4} {
        if {$expected eq "" || $found eq ""} {
            fail "$source printed [llength $marks] die marks, not [llength $reference]"
        }
        if {abs($found - $expected) > 1e-9*abs($expected) + 1e-30} {
            fail "$source drew die_mark_$index = $found where the converter drew $expected, so it is another die"
        }
    }
}

# Run a die deck, keep its kit draws and check its operating point
proc run_die_deck {name marks_name} {
    upvar $marks_name marks
    set figures [run_deck $name]
    lappend marks $name [die_marks $figures $name]
    set vcm_error [number $figures vcm_error_mv $name]
    if {abs($vcm_error) > 20} {
        fail "$name found vcm $vcm_error mV from vcm_ref, so its operating point is off"
    }
    return $figures
}

# Write a parameter file for the model, one name = value line each
proc write_parameters {parameters path args} {
    set stream [open $path w]
    foreach line $args {
        puts $stream "# $line"
    }
    dict for {name value} $parameters {
        puts $stream "$name = $value"
    }
    close $stream
    say "parameters in $path"
}

# Take each side's top-plate capacitance and its nine capacitors from an array deck's weights
proc array_parameters {parameters_name dac source} {
    upvar $parameters_name parameters
    foreach side {p n} {
        set top [number $dac ctop_$side $source]
        if {$top < 0.5e-12 || $top > 2e-12} {
            fail "$source ctop_$side = $top F is outside 0.5 to 2 pF"
        }
        dict set parameters ctop_$side $top
        for {set k 0} {$k < 9} {incr k} {
            set weight [number $dac weight_${side}_$k $source]
            if {$weight <= 0 || $weight >= 1} {
                fail "$source weight_${side}_$k = $weight is outside 0 to 1"
            }
            dict set parameters cap_${side}_$k [expr {$weight*$top}]
        }
    }
}

# Simulate the blocks on the converter's own die and write the model's parameter file
# The die decks measure no noise and no slope, so kT/C, comparator noise and the sampler's slope
# terms are written as zero. The agreement converts DC inputs with noise off.
proc die_parameters {} {
    global work temperature vrefp vrefn vcm seed corner
    set parameters [dict create temp_c $temperature vrefp $vrefp vrefn $vrefn vcm $vcm]
    set marks {}

    # Step the array's plates
    set dac [run_die_deck die_dac marks]
    if {[number $dac phase_max die_dac] > 5e-3 || [number $dac cross_max die_dac] > 1e-3} {
        fail "the array's steps are loaded or cross over to the other side (die_dac phase_max, cross_max)"
    }
    array_parameters parameters $dac die_dac

    # Fit the held error of DC inputs against level
    set sampler [run_die_deck die_sampler marks]
    set rows {}
    set targets {}
    for {set index 0} {[dict exists $sampler hold_$index]} {incr index} {
        set words [dict get $sampler hold_$index]
        if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] \
                || ![string is double -strict [lindex $words 1]]} {
            fail "die_sampler printed hold_$index = '$words', not input and error"
        }
        lappend rows [level_basis [lindex $words 0]]
        lappend targets [lindex $words 1]
    }
    if {[llength $rows] < 5} {
        fail "die_sampler printed [llength $rows] holds, and the fit needs at least 5"
    }
    set coefficients [fit $rows $targets]
    lassign [fit_quality $rows $targets $coefficients] residual largest
    foreach index {0 1 2 3} coefficient $coefficients {
        dict set parameters sampler_level_$index $coefficient
    }
    foreach index {0 1 2} {
        dict set parameters sampler_slope_$index 0.0
    }
    dict set parameters ktc_noise_v 0.0

    # Find the comparator's offset
    set comparator [run_die_deck die_comparator marks]
    dict set parameters comparator_offset_v [number $comparator comparator_offset_v die_comparator]
    dict set parameters comparator_noise_v 0.0

    # Hold the three decks to one die
    set reference [lindex $marks 1]
    foreach {source found} $marks {
        same_die $reference $found $source
    }

    # Write the model's parameters
    set parameter_file [file join $work die.params]
    write_parameters $parameters $parameter_file \
        "Model parameters from the converter's own die at corner $corner, seed $seed" \
        "Written by model/blocks.tcl, noise and slope terms left at zero"

    # Print the block figures
    puts [format "die_ctop_p_ff = %.4f" [expr {[dict get $parameters ctop_p]*1e15}]]
    puts [format "die_ctop_n_ff = %.4f" [expr {[dict get $parameters ctop_n]*1e15}]]
    puts [format "die_sampler_fit_residual_uv = %.3f" [expr {$residual*1e6}]]
    puts [format "die_sampler_error_max_mv = %.4f" [expr {$largest*1e3}]]
    puts [format "die_comparator_offset_mv = %.4f" [expr {[dict get $parameters comparator_offset_v]*1e3}]]
    return [list $parameter_file $reference]
}

# Simulate the blocks and write the model's parameter file
proc block_parameters {bridge_scale} {
    global work temperature vrefp vrefn vcm seed corner
    set parameters [dict create temp_c $temperature vrefp $vrefp vrefn $vrefn vcm $vcm]

    # Step the array's plates
    set parasitic [bridge_parasitic]
    set bridge_extra [expr {($bridge_scale - 1.0)*$parasitic}]
    puts [format "bridge_parasitic_ff = %.3f" [expr {$bridge_scale*$parasitic*1e15}]]
    set dac [run_deck model_dac [list bridge_extra $bridge_extra]]
    if {[number $dac phase_max model_dac] > 5e-3 || [number $dac cross_max model_dac] > 1e-3} {
        fail "the array's steps are loaded or cross over to the other side (model_dac phase_max, cross_max)"
    }
    array_parameters parameters $dac model_dac

    # Fit the sampler's held error against level and slope
    set sampler [run_deck model_sampler]
    set rows {}
    set targets {}
    for {set index 1} {$index < 12} {incr index} {
        if {![dict exists $sampler sample_$index]} {
            fail "model_sampler printed no sample_$index"
        }
        set words [dict get $sampler sample_$index]
        if {[llength $words] != 3} {
            fail "model_sampler printed sample_$index = '$words', not input, slope and error"
        }
        lassign $words level slope error
        foreach word $words {
            if {![string is double -strict $word]} {
                fail "model_sampler printed sample_$index = '$words', not three numbers"
            }
        }
        lappend rows [sampler_basis $level $slope]
        lappend targets $error
    }
    set coefficients [fit $rows $targets]
    lassign [fit_quality $rows $targets $coefficients] residual largest
    foreach name {sampler_level_0 sampler_level_1 sampler_level_2 sampler_level_3 sampler_slope_0 sampler_slope_1 sampler_slope_2} \
            coefficient $coefficients {
        dict set parameters $name $coefficient
    }

    # Take kT/C of both top plates at the corner's temperature
    set boltzmann 1.380649e-23
    set kelvin [expr {$temperature + 273.15}]
    dict set parameters ktc_noise_v [expr {sqrt($boltzmann*$kelvin*(1.0/[dict get $parameters ctop_p] + 1.0/[dict get $parameters ctop_n]))}]

    # Find the comparator's offset and its .noise estimate at that offset
    set comparator [run_deck model_comparator]
    dict set parameters comparator_offset_v [number $comparator comparator_offset_v model_comparator]
    set noise_uv [number $comparator comparator_noise_uv model_comparator]
    if {$noise_uv <= 0 || $noise_uv > 5000} {
        fail "comparator_noise_uv = $noise_uv is outside 0 to 5000"
    }
    dict set parameters comparator_noise_v [expr {$noise_uv*1e-6}]
    set noise_nfet_uv [number $comparator comparator_noise_nfet_uv model_comparator]
    if {$noise_nfet_uv < $noise_uv || $noise_nfet_uv > 5000} {
        fail "comparator_noise_nfet_uv = $noise_nfet_uv is outside $noise_uv to 5000"
    }
    set noise_window {}
    foreach name {noise_low_hz noise_high_mhz noise_nfet_high_mhz} {
        lappend noise_window [number $comparator $name model_comparator]
    }

    # Write the model's parameters
    set parameter_file [file join $work model.params]
    write_parameters $parameters $parameter_file \
        "Model parameters from the block simulations of corner [environment SIGNOFF_CORNER], seed $seed" \
        "Written by model/blocks.tcl"

    # Print the block figures
    puts [format "ctop_p_ff = %.4f" [expr {[dict get $parameters ctop_p]*1e15}]]
    puts [format "ctop_n_ff = %.4f" [expr {[dict get $parameters ctop_n]*1e15}]]
    puts [format "sampler_fit_residual_uv = %.3f" [expr {$residual*1e6}]]
    puts [format "sampler_error_max_mv = %.4f" [expr {$largest*1e3}]]
    puts [format "ktc_noise_uv = %.2f" [expr {[dict get $parameters ktc_noise_v]*1e6}]]
    puts [format "comparator_offset_mv = %.4f" [expr {[dict get $parameters comparator_offset_v]*1e3}]]
    puts [format "comparator_noise_uv = %.2f" $noise_uv]
    puts [format "comparator_noise_nfet_uv = %.2f" $noise_nfet_uv]
    foreach name {low_hz high_mhz nfet_high_mhz} value $noise_window {
        puts [format "comparator_noise_%s = %.2f" $name $value]
    }
    return $parameter_file
}
