#!/usr/bin/env tclsh
# Block benches at the crossings of the supply, temperature and process ranges

# Each crossing is a locked corner moved by signoff's --at, and the two with the passives turned
# against the transistors also get their resistor and capacitor corner swapped in the written deck,
# because --at sets only supply, temperature and parameters.
set crossings {
    slow_cold_passives_low {ss_cold {} res_low__cap_low}
    fast_hot_low_supply    {ff_hot vdd=1.62 {}}
    slow_hot               {ss_cold temp=85 {}}
    fast_cold_passives_high {ff_hot temp=-40 res_high__cap_high}
}

# Shortest bench of each block, the figures that are recorded, and the script that reads its log
set benches {
    {signoff/iloburstsar.toml sampler_sine {sndr_db sfdr_db thd_db first_hold_error_lsb boost_oxide_max_v}
        {python3 analysis/spectrum.py LOG --lsb 2.23e-3}}
    {signoff/cdac.toml dac_weights {carry_dnl_max_lsb top_bridge_coupling_ff lsb_line_top_coupling_ff}}
    {signoff/iloburstsar.toml dac_step {msb_settle_error_mv}}
    {signoff/iloburstsar.toml comparator {wrong_decisions decide_ns kickback_diff_mv cin_ff}}
    {signoff/iloburstsar.toml vcm_op {vcm_hold_error_mv vcm_offset_mv iq_ua wake_peak_ua ipd_ua}}
    {signoff/iloburstsar.toml vcm_loop {phase_margin_deg}}
    {signoff/iloburstsar.toml vcm_replica_loop {phase_margin_deg}}
}

proc fail {message} {
    puts stderr "crossings: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Swap the resistor and capacitor corner of a written deck
proc swap_passives {deck rescap} {
    lassign [split [string map {__ |} $rescap] |] res cap
    set text [read_text $deck]
    set count 0
    foreach {pattern replacement} [list \
            {parameters_res_[a-z]+\.spice} "parameters_$res.spice" \
            {parameters_cap_[a-z]+\.spice} "parameters_$cap.spice" \
            {rescap/res_[a-z]+__cap_[a-z]+\.spice} "rescap/${rescap}.spice" \
            {rescap/res_[a-z]+__cap_[a-z]+__lin\.spice} "rescap/${rescap}__lin.spice"] {
        incr count [regsub -all $pattern $text $replacement text]
    }
    if {$count != 4} {
        fail "$deck: found $count of the 4 resistor and capacitor includes"
    }
    regsub {^\* run at ([a-z]+), ([^,]+), ([^,]+), res [a-z]+, cap [a-z]+} $text \
        "* run at \\1, \\2, \\3, $res, $cap (passives swapped)" text
    write_text $deck $text
}

# Read the named figures of some text, the last value of each
proc figures {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(-?[0-9.eE+-]+)\s*$} $line -> name value]
                && $name in $names} {
            dict set values $name $value
        }
    }
    return $values
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set only [lindex $argv 0]
set failed 0

foreach {crossing setting} $crossings {
    lassign $setting corner at rescap
    foreach bench_entry $benches {
        lassign $bench_entry config bench names post
        if {$only ne "" && $only ne $bench} continue
        set out build/crossings/$crossing/$bench
        file delete -force $out
        file mkdir [file dirname $out]
        set command [list signoff sim $config $bench --corner $corner --samples 0 --out $out]
        if {$at ne ""} {
            lappend command --at $at
        }
        puts "crossings: $crossing $bench"
        # A missed row also ends signoff sim with an error, so the figures decide
        if {[catch {exec {*}$command >& $out.log}]} {
            puts "crossings: $crossing $bench: signoff sim reported a miss or an error, see $out.log"
        }

        # Find this case's run among those of the configuration's own rows
        set pattern "^[string map [list . {\.}] $corner]"
        if {$at ne ""} {
            lassign [split $at =] key value
            append pattern "_${key}_[string map [list . {\.}] $value](\\.0)?"
        }
        append pattern {$}
        set folders {}
        foreach candidate [glob -nocomplain -directory $out/spec/$bench -type d *] {
            if {[regexp $pattern [file tail $candidate]]} {
                lappend folders $candidate
            }
        }
        if {[llength $folders] != 1} {
            puts "crossings: $crossing $bench: expected one run named like $pattern, found [llength $folders]"
            incr failed
            continue
        }
        set folder [lindex $folders 0]
        set deck $folder/run.sp

        # Rerun the deck with its passives swapped
        if {$rescap ne ""} {
            swap_passives $deck $rescap
            file copy -force $out/spice/.spiceinit $folder/.spiceinit
            if {[catch {exec sh -c "cd $folder && ngspice -b run.sp > run.log 2>&1"}]} {
                puts "crossings: $crossing $bench: ngspice failed, see $folder/run.log"
                incr failed
                continue
            }
        }
        set log $folder/run.log
        set text [read_text $log]
        if {$post ne ""} {
            if {[catch {exec {*}[string map [list LOG $log] $post] 2>@1} output]} {
                puts "crossings: $crossing $bench: $output"
                incr failed
                continue
            }
            append text \n $output
        }
        set values [figures $text $names]
        foreach name $names {
            if {[dict exists $values $name]} {
                puts [format "  %-24s %-16s %-28s %s" $crossing $bench $name [dict get $values $name]]
            } else {
                puts "crossings: $crossing $bench: $name missing from $log"
                incr failed
            }
        }
    }
}

if {$failed} {
    fail "$failed runs failed"
}
puts "crossings: every run gave figures"
