# Datasheet plot tests
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
source [file join $root scripts plots.tcl]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] donacyc_plots_[pid]]
set work [file join [temporaryDirectory] work]
file mkdir $work

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Write a scratch file in its own folder under the temporary directory
proc scratch {name text} {
    set folder [file join $::work [format "case_%d" [clock clicks]]]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Error of a settling curve (% of the step) at the point nearest a time after the step (ns)
proc error_at {curve ns} {
    set nearest [lindex $curve 0]
    foreach point $curve {
        if {abs([lindex $point 0] - $ns) < abs([lindex $nearest 0] - $ns)} {
            set nearest $point
        }
    }
    if {abs([lindex $nearest 0] - $ns) > 0.5} {
        error "no point within 0.5 ns of $ns ns"
    }
    return [lindex $nearest 2]
}

puts "plots: table readers"

test table-known {a known table is read row by row, comments skipped} -body {
    set rows [plots::read_transfer [file join $cases plots_transfer.dat]]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {21 {-0.4750 26} {0.4750 999}}

test table-missing {a missing table fails} -body {
    plots::read_table [file join $cases no_such.dat] 2
} -returnCodes error -match glob -result {no data file at *}

test table-garbled {a garbled number fails, with its line} -body {
    plots::read_inl [file join $cases plots_garbled.dat]
} -returnCodes error -match glob -result {*plots_garbled.dat:4: not a number 'O.3'}

test table-columns {a row with a missing column fails} -body {
    plots::read_spectrum [scratch spectrum.dat "0 -100\n1\n2 -90\n"]
} -returnCodes error -match glob -result {*:2: expected 2 columns, found 1}

test table-short {a table of one row fails} -body {
    plots::read_table [scratch one.dat "# input, code\n0.1 614\n"] 2
} -returnCodes error -match glob -result {*fewer than two rows}

test transfer-fraction {a code that is not a whole number fails} -body {
    plots::read_transfer [scratch transfer.dat "0.1 614\n0.2 716.5\n"]
} -returnCodes error -match glob -result {*:2: not a whole number '716.5'}

test transfer-range {a code beyond 10 bits fails} -body {
    plots::read_transfer [scratch transfer.dat "0.1 614\n0.6 1024\n"]
} -returnCodes error -match glob -result {*code 1024 is outside 0 to 1023}

test inl-known {INL rows keep their code and value} -body {
    set rows [plots::read_inl [file join $cases plots_inl.dat]]
    list [llength $rows] [lindex $rows 32]
} -result {64 {512 0.5000}}

test inl-order {codes that do not rise fail} -body {
    plots::read_inl [scratch inl.dat "0 0.1\n32 0.2\n16 0.3\n"]
} -returnCodes error -match glob -result {*does not rise at 16}

test spectrum-known {the spectrum keeps its tone at bin 7} -body {
    set rows [plots::read_spectrum [file join $cases plots_spectrum.dat]]
    list [llength $rows] [lindex $rows 7]
} -result {65 {7 -1.00}}

test spectrum-negative {a negative bin fails} -body {
    plots::read_spectrum [scratch spectrum.dat "-1 -100\n0 -90\n"]
} -returnCodes error -match glob -result {*negative bin -1}

puts "plots: settling records"

test settling-rising {step time and error of a rising exponential of 5 ns} -body {
    set rows [plots::read_settling [file join $cases settling_exponential.txt]]
    lassign [plots::settling_step $rows] start initial final
    set curve [plots::settling_curve $rows]
    list [near $start 20e-9 0.1e-9] [near $initial 0 1e-6] [near $final 0.5 1e-6] \
        [near [error_at $curve 10.0] [expr {100 * exp(-2)}] 0.05] \
        [near [error_at $curve 5.0] [expr {100 * exp(-1)}] 0.05]
} -result {1 1 1 1 1}

test settling-falling {a falling output on a falling control gives the same error} -body {
    set rows [plots::read_settling [file join $cases settling_falling.txt]]
    lassign [plots::settling_step $rows] start initial final
    set curve [plots::settling_curve $rows]
    list [near $start 20e-9 0.1e-9] [near $initial 0.5 1e-6] [near $final 0 1e-6] \
        [near [error_at $curve 10.0] [expr {100 * exp(-2)}] 0.05]
} -result {1 1 1 1}

test settling-garbled {a garbled settling record fails} -body {
    plots::read_settling [file join $cases settling_garbled.txt]
} -returnCodes error -match glob -result {*:301: not a number 'nan?x'}

test settling-flat {an output that never steps fails} -body {
    plots::settling_curve [plots::read_settling [file join $cases settling_flat.txt]]
} -returnCodes error -match glob -result {the output did not step*}

test settling-missing {a missing settling record fails} -body {
    plots::settling [file join $cases no_such_folder] [file join $work settling.png]
} -returnCodes error -match glob -result {no data file at *settling.txt}

puts "plots: wake events"

test wake-known {PD edges, window and the codes in it} -body {
    set wake [plots::wake_events [measure::read_events [file join $cases plots_wake logic.log]]]
    list [dict get $wake down] [dict get $wake release] [dict get $wake from] \
        [format %.3f [dict get $wake to]] [dict get $wake codes]
} -result {11000.000 21000.000 6000.0 27666.667 {{6666.667 600} {10666.667 601} {26666.667 700}}}

test wake-release-first {a release before any power-down fails} -body {
    plots::wake_events {{release 1000.0} {powerdown 2000.0} {valid 3000.0 5}}
} -returnCodes error -result {a release at 1000.0 ns without a power-down}

test wake-no-release {a power-down never released fails} -body {
    plots::wake_events {{valid 500.0 3} {powerdown 1000.0}}
} -returnCodes error -result {power-down was never released}

test wake-no-code {no code after the release fails} -body {
    plots::wake_events {{powerdown 1000.0} {valid 1500.0 3} {release 2000.0}}
} -returnCodes error -result {no code after the release}

test wake-missing {a run folder without its event log fails} -body {
    plots::wake [file join $cases no_such_folder] [file join $work wake.png]
} -returnCodes error -match glob -result {no event log at *}

puts "plots: run labels"

test label-run {a signoff run folder names its bench, corner and run} -body {
    plots::run_label /work/build/signoff/ci_converter_tt/spec/converter/tt
} -result {converter at tt, run ci_converter_tt}

test label-file {a file in the repository names its path} -body {
    plots::run_label [file join $root build model dc_transfer.dat]
} -result {from build/model/dc_transfer.dat}

puts "plots: images from the case files"

test image-all {every plot writes its image from the case files} -body {
    set folder $::work
    plots::transfer [file join $cases plots_transfer.dat] [file join $cases plots_inl.dat] \
        [file join $folder dc_transfer.png]
    plots::spectrum [file join $cases plots_spectrum.dat] [file join $folder spectrum.png]
    plots::wake [file join $cases plots_wake] [file join $folder wake.png]
    lmap name {dc_transfer spectrum wake} {
        expr {[file size [file join $folder $name.png]] > 1000}
    }
} -result {1 1 1}

test image-stale {a plot that fails leaves no old image behind} -body {
    set png [file join $work stale.png]
    plots::spectrum [file join $cases plots_spectrum.dat] $png
    catch {plots::spectrum [file join $cases plots_garbled.dat] $png}
    file exists $png
} -result 0

test image-missing {a plot without its data file fails} -body {
    plots::transfer [file join $cases plots_transfer.dat] [file join $cases no_such.dat] \
        [file join $work dc_transfer.png]
} -returnCodes error -match glob -result {no data file at *no_such.dat}

cleanupTests
file delete -force [temporaryDirectory]
