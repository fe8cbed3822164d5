# Plot data of the datasheet from model runs
set here [file dirname [file normalize [info script]]]
source [file join $here model_measure.tcl]

namespace eval datasheet_data {
    # Full-scale tone amplitude in codes, and the clock period of a conversion (s)
    variable full_scale_codes 512.0
    variable conversion_s [expr {12.0 / 3e6}]
}

# Power of each bin from 0 to N/2 in dBFS, a full-scale sine being 0 dBFS
proc datasheet_data::spectrum_bins {codes} {
    variable full_scale_codes
    set reference [expr {($full_scale_codes * [llength $codes] / 2.0) ** 2}]
    set rows {}
    set index 0
    foreach power [model_measure::powers $codes] {
        lappend rows [list $index [expr {10.0 * log10(max($power / $reference, 1e-15))}]]
        incr index
    }
    return $rows
}

# Input and code of every step-th conversion of a ramp record, the ramp running from `from` to
# `to` over the whole record from its first conversion
proc datasheet_data::ramp_transfer {times codes from to step} {
    variable conversion_s
    set count [llength $codes]
    if {$count < 2 || [llength $times] != $count} {
        error "[llength $times] times for $count codes"
    }
    set span [expr {$count * $conversion_s}]
    set first [lindex $times 0]
    set rows {}
    for {set index 0} {$index < $count} {incr index $step} {
        set t [expr {[lindex $times $index] - $first}]
        lappend rows [list [expr {$from + ($to - $from) * $t / $span}] [lindex $codes $index]]
    }
    return $rows
}

proc datasheet_data::write {path header rows} {
    set channel [open $path w]
    puts $channel "# $header"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet_data.tcl"} {
    lassign $argv kind folder target
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet_data.tcl spectrum|transfer|inl RUN_FOLDER FILE"
        exit 2
    }
    switch -- $kind {
        spectrum {
            set record [model_measure::read_record [file join $folder model_record.txt]]
            datasheet_data::write $target "FFT bin, power (dBFS), from $folder" \
                [datasheet_data::spectrum_bins [dict get $record codes]]
        }
        transfer {
            # The linearity record's ramp: -0.52 to +0.52 V (scripts/model.tcl)
            set record [model_measure::read_record [file join $folder model_record.txt]]
            datasheet_data::write $target "differential input (V), code, from $folder" \
                [datasheet_data::ramp_transfer [dict get $record times] [dict get $record codes] -0.52 0.52 64]
        }
        inl {
            set source [file join $folder linearity.txt]
            if {![file readable $source]} {
                error "no linearity.txt in $folder"
            }
            set channel [open $source]
            set rows {}
            foreach line [split [read $channel] \n] {
                if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
                lappend rows [lrange $line 0 1]
            }
            close $channel
            datasheet_data::write $target "code, INL (LSB), from $folder" $rows
        }
        default {
            error "unknown kind '$kind'"
        }
    }
    puts "datasheet_data: wrote $target"
}
