# Simulation cost of a converter run
source [file join [file dirname [info script]] measure.tcl]

# Accepted time points in each clock cycle, from the time column of a wrdata file
proc cycle_points {path first_edge_ns} {
    if {![file readable $path]} {
        error "no waveform at $path"
    }
    set channel [open $path]
    set counts [dict create]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set time [lindex $line 0]
        if {$time eq ""} continue
        if {![string is double -strict $time]} {
            close $channel
            error "$path:$number: not a time '$time'"
        }
        set cycle [expr {int(floor(($time * 1e9 - $first_edge_ns) / $measure::tclk_ns))}]
        dict incr counts $cycle
    }
    close $channel
    if {[dict size $counts] == 0} {
        error "$path holds no time points"
    }
    return $counts
}

# Median of the counts of the given cycles
proc median_points {counts cycles} {
    set values {}
    foreach cycle $cycles {
        if {[dict exists $counts $cycle]} {
            lappend values [dict get $counts $cycle]
        }
    }
    if {[llength $values] == 0} {
        return ""
    }
    set values [lsort -integer $values]
    return [lindex $values [expr {[llength $values] / 2}]]
}

# Totals that ngspice's rusage printed
proc run_totals {path} {
    if {![file readable $path]} {
        error "no run log at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set totals [dict create]
    foreach {key pattern} {
        accepted {Accepted timepoints = (\d+)}
        rejected {Rejected timepoints = (\d+)}
        iterations {Transient iterations = (\d+)}
        seconds {Transient analysis time = ([0-9.eE+-]+)}
    } {
        if {![regexp $pattern $text -> value]} {
            error "$path has no '[lindex [split $pattern =] 0]' line"
        }
        dict set totals $key $value
    }
    return $totals
}

# Cycles of the calibration passes (active) and of the iteration (gated), from the event log
proc cycle_kinds {events first_edge_ns} {
    set active {}
    set gated {}
    set last_pass ""
    set commit ""
    foreach event $events {
        lassign $event kind time value
        if {$kind eq "sample" && $value in {pass0 pass1 passn}} {
            set start [expr {int(round(($time - $first_edge_ns) / $measure::tclk_ns))}]
            for {set cycle $start} {$cycle < $start + 14} {incr cycle} {
                lappend active $cycle
            }
            set last_pass $start
        }
        if {$kind eq "commit" && $commit eq ""} {
            set commit [expr {int(round(($time - $first_edge_ns) / $measure::tclk_ns))}]
        }
    }
    if {$last_pass eq "" || $commit eq ""} {
        error "the event log holds no whole calibration"
    }
    for {set cycle [expr {$last_pass + 15}]} {$cycle < $commit} {incr cycle} {
        lappend gated $cycle
    }
    return [list $active $gated]
}

# Rounds of the iteration that the first commit logged after alpha and beta
proc commit_rounds {events} {
    foreach event $events {
        if {[lindex $event 0] eq "commit"} {
            set rounds [lindex $event 4]
            if {![string is integer -strict $rounds] || $rounds < 1} {
                error "the commit event gives no count of rounds: '$event'"
            }
            return $rounds
        }
    }
    error "the event log holds no commit"
}

if {[info exists argv0] && [file tail $argv0] eq "cost.tcl"} {
    set folder $env(SIGNOFF_DIR)
    set first_edge 50.0
    # Every wrdata file holds each accepted point; take the one the bench wrote
    set wave [file join $folder vout.dat]
    if {![file exists $wave]} {
        set wave [file join $folder vin.dat]
    }
    set counts [cycle_points $wave $first_edge]
    set events [measure::read_events [file join $folder logic.log]]
    lassign [cycle_kinds $events $first_edge] active gated
    set rounds [commit_rounds $events]
    set totals [run_totals [file join $folder run.log]]
    set points [expr {[dict get $totals accepted] + [dict get $totals rejected]}]
    puts [format "cost: %d accepted and %d rejected time points, %d Newton iterations, %.0f s" \
        [dict get $totals accepted] [dict get $totals rejected] [dict get $totals iterations] \
        [dict get $totals seconds]]
    puts [format "cost: %.1f ms an accepted point, %.2f ms an iteration" \
        [expr {1e3 * [dict get $totals seconds] / [dict get $totals accepted]}] \
        [expr {1e3 * [dict get $totals seconds] / [dict get $totals iterations]}]]
    puts [format "cost: median accepted points %s in an active cycle (calibration passes), %s in a gated cycle (iteration, %d cycles, %d rounds)" \
        [median_points $counts $active] [median_points $counts $gated] [llength $gated] $rounds]
}
