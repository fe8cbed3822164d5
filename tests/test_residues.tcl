# Residue shift script tests
package require tcltest
namespace import tcltest::*

# Keep scratch files out of the work tree
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] donacyc_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 test
source [file join $root scripts residues.tcl]
set tclk [expr {1e3 / 3.0}]
set starts {pass0 2050.0 pass1 6717.0 passn 11383.0}
set folders {}

# A run folder whose held residues are 0.1 V, each moved by the given shifts {pass cycle volts}
proc run_folder {shifts} {
    set folder [file join [tcltest::temporaryDirectory] [format "run_%d_%d" [pid] [clock clicks]]]
    file mkdir $folder
    lappend ::folders $folder
    set log ""
    set wave "0.0 0.0\n"
    dict for {pass start} $::starts {
        append log "sample [format %.3f $start] $pass\n"
        for {set cycle 2} {$cycle <= 14} {incr cycle} {
            set value 0.1
            foreach {shift_pass shift_cycle volts} $shifts {
                if {$shift_pass eq $pass && $shift_cycle == $cycle} {
                    set value [expr {$value + $volts}]
                }
            }
            set t [expr {$start + ($cycle - 0.5) * $::tclk - 5.0}]
            append wave [format "%.9e %.9e\n%.9e %.9e\n" [expr {($t - 10) * 1e-9}] $value [expr {($t + 10) * 1e-9}] $value]
        }
    }
    append wave "1e-4 0.0\n"
    foreach {name text} [list logic.log $log vout.dat $wave] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $folder
}

test shift-first {a 0.5 mV shift of the first residue is 0.512 LSB} -body {
    format %.4f [residue_shift [run_folder {pass0 2 0.0005}] [run_folder {}] pass0]
} -result 0.5120

test shift-referred {the same shift four cycles later is divided by 16, with its sign} -body {
    format %.4f [residue_shift [run_folder {pass0 6 -0.0005}] [run_folder {}] pass0]
} -result -0.0320

test shift-worst-either-order {the larger referred shift wins, whichever cycle comes first} -body {
    list [format %.4f [residue_shift [run_folder {pass1 3 0.001 pass1 9 0.004}] [run_folder {}] pass1]] \
         [format %.4f [residue_shift [run_folder {pass1 3 0.00001 pass1 9 0.004}] [run_folder {}] pass1]]
} -result {0.5120 0.0320}

test shift-missing-pass {a log without the pass fails} -body {
    set folder [run_folder {}]
    set channel [open [file join $folder logic.log] w]
    puts $channel "sample 2050.000 pass0"
    close $channel
    catch {residue_shift $folder [run_folder {}] passn}
} -result 1

test shift-missing-wave {a folder without its waveform fails} -body {
    set folder [run_folder {}]
    file delete [file join $folder vout.dat]
    catch {residue_shift $folder [run_folder {}] pass0}
} -result 1

foreach folder $folders {
    file delete -force $folder
}
cleanupTests
file delete -force [temporaryDirectory]
