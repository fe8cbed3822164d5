# Datasheet plot data tests
package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [info script]] .. scripts datasheet_data.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A coherent sine of 256 codes (-6.02 dBFS) in bin 5 of 64
proc tone {amplitude bin count} {
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [expr {512 + $amplitude * sin(2 * 3.14159265358979 * $bin * $n / $count)}]
    }
    return $codes
}

test spectrum-tone {a half-scale tone sits at -6.02 dBFS in its own bin} -body {
    set rows [datasheet_data::spectrum_bins [tone 256.0 5 64]]
    list [llength $rows] [lindex $rows 5 0] [near [lindex $rows 5 1] -6.0206 1e-3] [expr {[lindex $rows 6 1] < -100}]
} -result {33 5 1 1}

test spectrum-full {a full-scale tone is 0 dBFS} -body {
    near [lindex [datasheet_data::spectrum_bins [tone 512.0 3 128]] 3 1] 0.0 1e-3
} -result 1

test spectrum-length {a record that is no power of two fails} -body {
    datasheet_data::spectrum_bins [tone 100.0 3 96]
} -returnCodes error -match glob -result {*power of two*}

# Four conversions 4 us apart: the ramp spans 16 us, so they sit at 0, 1/4, 1/2 and 3/4
test ramp-known {each conversion takes the ramp's value at its own time} -body {
    set rows [datasheet_data::ramp_transfer {1e-6 5e-6 9e-6 13e-6} {10 20 30 40} -0.4 0.4 1]
    lmap row $rows {format "%.3f %d" {*}$row}
} -result {{-0.400 10} {-0.200 20} {0.000 30} {0.200 40}}

test ramp-falling {a falling ramp runs the other way} -body {
    set rows [datasheet_data::ramp_transfer {0 4e-6} {900 100} 0.4 -0.4 1]
    lmap row $rows {format "%.3f" [lindex $row 0]}
} -result {0.400 0.000}

test ramp-step {a step keeps every step-th conversion} -body {
    llength [datasheet_data::ramp_transfer {0 4e-6 8e-6 12e-6 16e-6} {1 2 3 4 5} -0.5 0.5 2]
} -result 3

test ramp-mismatch {times and codes of unequal length fail} -body {
    datasheet_data::ramp_transfer {0 4e-6} {1 2 3} -0.5 0.5 1
} -returnCodes error -match glob -result {*for 3 codes*}

cleanupTests
