# Converter bench figures
set here [file dirname [file normalize [info script]]]

# Parts to run, by script name; PART=PREFIX puts PREFIX before the names of that part's figures
set parts $argv
if {[llength $parts] == 0} {
    set parts {dc_transfer alpha=alpha_ wake cost}
}

# Run each part on the same run folder; a part that fails prints its reason and no figure
set failed {}
foreach part $parts {
    lassign [split $part =] script prefix
    puts "== $script"
    if {[catch {exec tclsh [file join $here $script.tcl] 2>@1} output]} {
        set output [regsub -all -line {^(\w+) = } $output {\1: }]
        puts $output
        puts "$script failed"
        lappend failed $script
    } else {
        puts [regsub -all -line {^(\w+) = } $output "$prefix\\1 = "]
    }
}
# A part that failed leaves its rows without a figure, and signoff fails them as not measured.
# The run fails as a whole only when no part gave a figure, so the others stay judged.
if {[llength $failed] > 0} {
    puts "failed parts: $failed"
}
if {[llength $failed] == [llength $parts]} {
    exit 1
}
