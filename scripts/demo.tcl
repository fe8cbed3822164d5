# Calibrate and convert three DC levels at tt, printing each event of the logic as it comes
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out build/signoff/demo
set log [file join $out spec demo tt logic.log]
file delete -force $out

# Start the run and follow the logic's event log while it runs
puts "demo: calibrating and converting at tt (about 10 minutes of CPU)"
set run [open "|signoff sim benches/long_runs.toml demo --corner tt --out $out 2>@1" r]
fconfigure $run -blocking 0
set seen 0
set output ""
while {1} {
    append output [read $run]
    if {[file readable $log]} {
        set channel [open $log]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        foreach line [lrange $lines $seen end] {
            lassign $line kind time value alpha beta
            switch -- $kind {
                sample { puts [format "demo: %8.2f us  %s sample" [expr {$time * 1e-3}] $value] }
                commit { puts [format "demo: %8.2f us  committed alpha %s beta %s" [expr {$time * 1e-3}] $value $alpha] }
                calerr { puts [format "demo: %8.2f us  calibration error" [expr {$time * 1e-3}]] }
                valid  { puts [format "demo: %8.2f us  code %s" [expr {$time * 1e-3}] $value] }
            }
        }
        set seen [llength $lines]
    }
    if {[eof $run]} break
    after 2000
}
fconfigure $run -blocking 1
if {[catch {close $run} message]} {
    puts $output
    puts "demo: the run failed"
    exit 1
}
