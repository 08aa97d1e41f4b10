# Figures of the flow's logs

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc finite {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# Count the final routing's violations
# The router logs a count after every pass, so the last one is the final routing's.
proc route_violations {route_log metrics report} {
    set counts [regexp -all -inline {Number of violations = (\d+)} [read_text $route_log]]
    if {[llength $counts] == 0} {
        fail "no violation count in $route_log"
    }
    set count [lindex $counts end]

    # Check the count against the metrics and the report
    if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [read_text $metrics] -> metric]} {
        fail "no detailedroute__route__drc_errors in $metrics"
    }
    set listed [regexp -all {violation type:} [read_text $report]]
    if {$metric != $count || $listed != $count} {
        fail "violation counts disagree (log $count, metrics $metric, report $listed)"
    }
    return $count
}

# Read the setup and hold slack of one corner
proc corner_slack {sta_log} {
    set text [read_text $sta_log]
    if {![regexp -line {^corner_setup_slack_ns = (\S+)$} $text -> setup]
        || ![regexp -line {^corner_hold_slack_ns = (\S+)$} $text -> hold]
        || ![finite $setup] || ![finite $hold]} {
        fail "no slack in $sta_log"
    }
    return [list $setup $hold]
}

# Read the setup slack of the comparator's decision at one corner
proc comp_slack {sta_log} {
    if {![regexp -line {^corner_comp_slack_ns = (\S+)$} [read_text $sta_log] -> slack] || ![finite $slack]} {
        fail "no comp slack in $sta_log"
    }
    return $slack
}

# Keep the least slack, the first of equals
proc worst_slack {slacks} {
    if {[llength $slacks] == 0} {
        fail "no slack to take the worst of"
    }
    set worst ""
    foreach slack $slacks {
        if {![finite $slack]} {
            fail "slack '$slack' is not a number"
        }
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Read the arrival of code and valid at one corner: the least of the min paths and the most of the max paths
proc output_delays {sta_log} {
    set ports {valid}
    for {set bit 0} {$bit < 10} {incr bit} {
        lappend ports "code\[$bit\]"
    }
    set found [dict create]
    foreach line [split [read_text $sta_log] "\n"] {
        if {![string match "output_arrival *" $line]} {
            continue
        }
        if {![regexp {^output_arrival (\S+) (min|max) (\S+)$} $line -> port kind arrival]
            || ![finite $arrival] || $arrival <= 0} {
            fail "garbled arrival in $sta_log: $line"
        }
        dict lappend found "$port $kind" $arrival
    }
    set delays [dict create code_min "" code_max "" valid_min "" valid_max ""]
    foreach port $ports {
        set name [expr {$port eq "valid" ? "valid" : "code"}]
        foreach kind {min max} {
            if {![dict exists $found "$port $kind"]} {
                fail "no $kind arrival of $port in $sta_log"
            }
            foreach arrival [dict get $found "$port $kind"] {
                set worst [dict get $delays ${name}_$kind]
                if {$worst eq "" || ($kind eq "min" && $arrival < $worst) || ($kind eq "max" && $arrival > $worst)} {
                    dict set delays ${name}_$kind $arrival
                }
            }
        }
    }
    return $delays
}
