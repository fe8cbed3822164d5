# Tests of the plain-deck runner
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts spice_run.tcl]
set cases [file join $root tests cases]

# Scratch folders go outside the work tree and are removed at the end
set scratch_root [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] spice_run_test_[pid]]

# A run folder laid out as signoff leaves it: spice/.spiceinit three levels above the run folder,
# with a header, a cell netlist and a kit folder that holds only the standard-cell file
proc scratch {{init 1}} {
    set base [file join $::scratch_root [clock clicks]]
    set folder [file join $base spec bench corner]
    file mkdir $folder [file join $base spice] [file join $base pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice]
    if {$init} {
        set channel [open [file join $base spice .spiceinit] w]
        puts $channel "set num_threads=1"
        close $channel
    }
    set channel [open [file join $base pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] w]
    puts $channel "* kit cells stand-in"
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel "* header\n.temp 27\n.param vdd=1.0"
    close $channel
    set channel [open [file join $folder cells.spice] w]
    puts $channel "* no leaf cells"
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(PDK_ROOT) [file join $base pdk]
    return $folder
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Composition
set deck_text [read_text [file join $cases spice_run_divider.sp]]

test compose-title {the title line stays first, then the header and the netlist} -body {
    set lines [split [spice_run::compose $deck_text /b HEADER NETLIST CELLS] \n]
    lrange $lines 0 2
} -result {{Divider for the spice_run tests} {.include HEADER} {.include NETLIST}}

test compose-drops {models, temperature, the supply and the leaf netlists are dropped} -body {
    set text [spice_run::compose $deck_text /b HEADER NETLIST CELLS]
    list [regexp -line {^\.lib} $text] [regexp -line {^\.temp} $text] [regexp {vdd=1\.2} $text] \
        [regexp {build/netlist} $text] [regexp -line {^\.param ratio=0\.25$} $text]
} -result {0 0 0 0 1}

test compose-includes {the standard cells come from the kit, other includes become absolute} -body {
    set text [spice_run::compose $deck_text /b/benches HEADER NETLIST /kit/cells.spice]
    list [regexp -line {^\.include /kit/cells\.spice$} $text] \
        [regexp -line {^\.include /b/benches/spice_run_cells\.inc$} $text]
} -result {1 1}

test compose-root {$ROOT becomes the project root} -body {
    set text [spice_run::compose $deck_text /b HEADER NETLIST CELLS]
    list [string first {$ROOT} $text] [string first "root $spice_run::root" $text]
} -match glob -result {-1 [0-9]*}

test compose-override {an override replaces the deck's own value} -body {
    set text [spice_run::compose $deck_text /b HEADER NETLIST CELLS {ratio 0.5}]
    regexp -line {^\.param ratio=0\.5$} $text
} -result 1

test compose-override-unknown {an override of a name that no .param line assigns fails} -body {
    spice_run::compose $deck_text /b HEADER NETLIST CELLS {ratoi 0.5}
} -returnCodes error -match glob -result {*ratoi*}

test compose-no-title {a deck without a title line fails} -body {
    spice_run::compose "\n.end" /b HEADER NETLIST CELLS
} -returnCodes error -match glob -result {*title*}

# Figures and failures in a log
test figures-read {figures are read by name, other lines are left} -body {
    set figures [spice_run::figures "vout = 2.5e-01\nheld 0.1 0.2 V\nGain_dB = -3\nx = nan\n"]
    list [spice_run::figure $figures vout] [spice_run::figure $figures gain_db] [dict exists $figures x]
} -result {2.5e-01 -3 0}

test figures-twice {a figure printed twice with different values is refused} -body {
    set figures [spice_run::figures "a = 1\na = 1\nb = 1\nb = 2\n"]
    list [spice_run::figure $figures a] [catch {spice_run::figure $figures b}]
} -result {1 1}

test figures-missing {a missing figure fails} -body {
    spice_run::figure [spice_run::figures "a = 1\n"] b
} -returnCodes error -match glob -result {*'b'*}

test failure-lines {error, abort and time-step lines void a run, others do not} -body {
    list [spice_run::failure "Error: unknown subckt"] [spice_run::failure "doAnalyses: TRAN:  Timestep too small"] \
        [spice_run::failure "tran simulation(s) aborted"] [spice_run::failure "Note: reltol = 1e-4\nwarning: errors none"]
} -result {{Error: unknown subckt} {doAnalyses: TRAN:  Timestep too small} {tran simulation(s) aborted} {}}

# Runs
test run-divider {a run gives the divider's output at the header's supply} -body {
    set folder [scratch]
    set figures [spice_run::run tests/cases/spice_run_divider.sp divider]
    list [near [spice_run::figure $figures vout] 0.25 1e-9] [file exists [file join $folder divider.sp]] \
        [string match "*root $spice_run::root*" [read_text [file join $folder divider.log]]]
} -result {1 1 1}

test run-override {an override moves the output} -body {
    scratch
    set figures [spice_run::run tests/cases/spice_run_divider.sp divider {ratio 0.5}]
    near [spice_run::figure $figures vout] 0.5 1e-9
} -result 1

test run-failing {a deck with an unknown cell fails} -body {
    scratch
    spice_run::run tests/cases/spice_run_failing.sp failing
} -returnCodes error -match glob -result {failing:*}

test run-measure {a deck whose measure fails fails} -body {
    scratch
    spice_run::run tests/cases/spice_run_measure.sp measure
} -returnCodes error -match glob -result {measure:*}

test run-no-init {a run folder without the kit's .spiceinit fails} -body {
    scratch 0
    spice_run::run tests/cases/spice_run_divider.sp divider
} -returnCodes error -match glob -result {no .spiceinit*}

test run-no-deck {a missing deck fails} -body {
    scratch
    spice_run::run tests/cases/spice_run_none.sp none
} -returnCodes error -match glob -result {no bench deck*}

test run-no-setting {a run outside a command bench fails} -body {
    scratch
    unset ::env(SIGNOFF_HEADER)
    spice_run::run tests/cases/spice_run_divider.sp divider
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

file delete -force $scratch_root
cleanupTests
