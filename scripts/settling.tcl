# Settling time of the OTA step

# Each line of settling.txt holds time, differential output, time, step control (ngspice wrdata).
proc read_record {path} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set handle [open $path r]
    set times {}
    set outputs {}
    set controls {}
    while {[gets $handle line] >= 0} {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            close $handle
            error "line with [llength $fields] fields in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $handle
                error "not a number in $path: $field"
            }
        }
        lassign $fields time output - control
        if {[llength $times] && $time <= [lindex $times end]} {
            close $handle
            error "time does not increase in $path at $time"
        }
        lappend times $time
        lappend outputs $output
        lappend controls $control
    }
    close $handle
    if {[llength $times] < 20} {
        error "only [llength $times] points in $path"
    }
    return [list $times $outputs $controls]
}

# Find the first crossing of the control's mid level; the output step starts there.
proc step_time {times controls} {
    set low [tcl::mathfunc::min {*}$controls]
    set high [tcl::mathfunc::max {*}$controls]
    if {$high - $low < 0.1} {
        error "the step control never switches"
    }
    set middle [expr {($low + $high) / 2.0}]
    set first [lindex $controls 0]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set previous [lindex $controls [expr {$i - 1}]]
        set present [lindex $controls $i]
        if {($previous - $middle) * ($present - $middle) <= 0 && $present != $previous} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            return [expr {$t0 + ($middle - $previous) / ($present - $previous) * ($t1 - $t0)}]
        }
    }
    error "no edge in the step control"
}

# Average a signal over a time window.
proc window_mean {times values from to} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no samples between $from and $to"
    }
    return [expr {$sum / $count}]
}

# Time after the step at which the output last leaves the band around its final value.
proc settle_time {times outputs start tolerance} {
    set end [lindex $times end]
    set final [window_mean $times $outputs [expr {$end - 2e-9}] $end]
    set initial [window_mean $times $outputs [expr {$start - 10e-9}] [expr {$start - 1e-9}]]
    set size [expr {$final - $initial}]
    if {abs($size) < 1e-3} {
        error "the output did not step (from $initial to $final)"
    }
    set band [expr {$tolerance * abs($size)}]
    set last $start
    set previous_time $start
    set previous_distance 0.0
    foreach time $times output $outputs {
        if {$time < $start} {
            continue
        }
        set distance [expr {abs($output - $final)}]
        if {$distance > $band} {
            set last $time
        } elseif {$previous_distance > $band} {
            set last [expr {$previous_time + ($previous_distance - $band) / ($previous_distance - $distance) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_distance $distance
    }
    if {$end - $last < 10e-9} {
        error "the output is still outside the band 10 ns before the end of the record"
    }
    return [expr {$last - $start}]
}

# Measure each record named on the command line, or settling.txt when none is, with a band of
# 0.05% of the step. The slowest record gives the figure.
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set names [expr {[llength $argv] ? $argv : {settling.txt}}]
set slowest -1
foreach name $names {
    set path [file join $folder $name]
    puts "reading $path"
    if {[catch {
        lassign [read_record $path] times outputs controls
        set start [step_time $times $controls]
        set settle [settle_time $times $outputs $start 5e-4]
    } message]} {
        puts stderr "settling: $message"
        exit 1
    }
    puts [format "%s: step at %.3f ns, settled in %.3f ns" $name [expr {$start * 1e9}] [expr {$settle * 1e9}]]
    if {$settle > $slowest} {
        set slowest $settle
    }
}
puts [format "settle_ns = %.3f" [expr {$slowest * 1e9}]]
