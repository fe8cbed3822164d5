# Model agreement tests
package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [info script]] .. scripts agreement.tcl]

# Events of a calibration and nine conversions; conversion j samples at 1000 + 4000 j ns and
# its VALID follows 13 cycles later
proc events {first_code} {
    set events [list {sample 100.0 pass0} {commit 500.0 2.0 1.0 2}]
    for {set j 0} {$j < 9} {incr j} {
        set start [expr {1000.0 + 4000.0 * $j}]
        lappend events [list sample $start conv]
        lappend events [list valid [expr {$start + 13 * $measure::tclk_ns}] [expr {$first_code + 10 * $j}]]
    }
    return $events
}

# An input that steps by 0.1 V at each conversion's sample cycle
proc wave {} {
    set times {}
    set values {}
    for {set j 0} {$j < 9} {incr j} {
        set start [expr {(1000.0 + 4000.0 * $j) * 1e-9}]
        lappend times [expr {$start - 500e-9}] [expr {$start + 1000e-9}]
        lappend values [expr {0.1 * $j - 0.4}] [expr {0.1 * $j - 0.4}]
    }
    return [dict create time $times values [list $values]]
}

proc record {codes commits} {
    return [dict create commits $commits failures {} times {} codes $codes]
}

test levels-first-eight {the first eight conversions after the commit give their inputs and codes} -body {
    lassign [agreement::transistor_levels [events 200] [wave]] levels codes
    list [format %.2f [lindex $levels 0]] [format %.2f [lindex $levels 7]] [lindex $codes 0] [lindex $codes 7] [llength $codes]
} -result {-0.40 0.30 200 270 8}

test levels-too-few {fewer than eight calibrated conversions fail} -body {
    agreement::transistor_levels [lrange [events 200] 0 10] [wave]
} -returnCodes error -match glob -result {only 4 calibrated conversions*}

test model-last-of-each {the last code of each level's repeats is taken} -body {
    agreement::model_codes [record {10 11 20 21 30 31} {{1 2.0 1.0 2}}] {0.1 0.2 0.3} 2
} -result {11 21 31}

test model-count {a record with a missing code fails} -body {
    agreement::model_codes [record {10 11 20 21 30} {{1 2.0 1.0 2}}] {0.1 0.2 0.3} 2
} -returnCodes error -match glob -result {*5 codes*6 expected*}

test model-no-commit {a record without a commit fails} -body {
    agreement::model_codes [record {10 11} {}] {0.1} 2
} -returnCodes error -match glob -result {*committed 0 sets*}

test worst-model-high {a model code above the transistors' is the worst, with its sign} -body {
    agreement::worst_difference {100 203 300} {100 200 301}
} -result 3

test worst-model-low {a model code below the transistors' is the worst, with its sign} -body {
    agreement::worst_difference {100 197 301} {100 200 300}
} -result -3

test worst-lengths {unequal lists fail} -body {
    agreement::worst_difference {1 2} {1}
} -returnCodes error -match glob -result {*against*}

test worst-empty {no codes fail} -body {
    agreement::worst_difference {} {}
} -returnCodes error -match glob -result {*against*}

cleanupTests
