# Simulation cost script tests
package require tcltest
namespace import tcltest::*

# Keep scratch files out of the work tree
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] donacyc_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 test
source [file join $root scripts cost.tcl]
set tclk [expr {1e3 / 3.0}]

proc scratch {name text} {
    return [makeFile $text [format "%s_%d_%d" $name [pid] [clock clicks]]]
}

# Time points: 3 in cycle 0, 5 in cycle 1, 1 in cycle 2, with the first edge at 50 ns
proc points_file {} {
    set text ""
    foreach t {60 100 300 390 400 500 600 700 800} {
        append text [format "%.6e 0.5\n" [expr {$t * 1e-9}]]
    }
    return [scratch points $text]
}

test points-per-cycle {points fall in the cycle that holds them} -body {
    set counts [cycle_points [points_file] 50.0]
    list [dict get $counts 0] [dict get $counts 1] [dict get $counts 2]
} -result {3 5 1}

test points-shifted-edge {a later first edge moves the first point into the cycle before} -body {
    set counts [cycle_points [points_file] 70.0]
    list [dict get $counts -1] [dict get $counts 0]
} -result {1 4}

test points-garbled {a time that is no number fails} -body {
    catch {cycle_points [scratch garbled "1e-9 0.5\nxx 0.5\n"] 50.0}
} -result 1

test points-missing {a missing file fails} -body {
    catch {cycle_points /nonexistent/vout.dat 50.0}
} -result 1

test median-odd-even {the median takes the upper middle of unequal counts, in either order} -body {
    set counts [dict create 0 10 1 30 2 20 3 40]
    list [median_points $counts {0 1 2}] [median_points $counts {2 1 0}] [median_points $counts {0 1 2 3}] [median_points $counts {9}]
} -result {20 20 30 {}}

test totals-read {the rusage totals are read as printed} -body {
    set log [scratch run "Transient iterations = 1200\nTransient timepoints = 400\nAccepted timepoints = 300\nRejected timepoints = 100\nTransient analysis time = 12.5\n"]
    set totals [run_totals $log]
    list [dict get $totals accepted] [dict get $totals rejected] [dict get $totals iterations] [dict get $totals seconds]
} -result {300 100 1200 12.5}

test totals-missing {a log without the rusage totals fails} -body {
    catch {run_totals [scratch run "Transient iterations = 1200\n"]}
} -result 1

test kinds-passes-and-iteration {pass cycles are active and the cycles up to the commit gated} -body {
    set events [list [list sample [expr {50 + 6 * $tclk}] pass0] [list sample [expr {50 + 20 * $tclk}] pass1] \
                     [list sample [expr {50 + 34 * $tclk}] passn] [list commit [expr {50 + 60 * $tclk}] 1.99 0.995]]
    lassign [cycle_kinds $events 50.0] active gated
    list [llength $active] [lindex $active 0] [lindex $active end] [llength $gated] [lindex $gated 0] [lindex $gated end]
} -result {42 6 47 11 49 59}

test kinds-no-commit {a log without a commit fails} -body {
    catch {cycle_kinds [list [list sample 2050.0 pass0]] 50.0}
} -result 1

test rounds-first-commit {the rounds come from the first commit, not a later one} -body {
    set events [list [list sample 100.0 pass0] [list commit 2000.0 2.01 1.02 3] [list commit 9000.0 1.99 0.99 5]]
    commit_rounds $events
} -result 3

test rounds-missing {a commit without a count of rounds fails} -body {
    catch {commit_rounds [list [list commit 2000.0 2.01 1.02]]}
} -result 1

test rounds-garbled {a count of rounds that is no whole number fails} -body {
    catch {commit_rounds [list [list commit 2000.0 2.01 1.02 2.5]]}
} -result 1

test rounds-no-commit {a log without a commit fails} -body {
    catch {commit_rounds [list [list sample 100.0 pass0]]}
} -result 1

cleanupTests
file delete -force [temporaryDirectory]
