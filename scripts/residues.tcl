# Residue shift between two runs of one calibration
source [file join [file dirname [info script]] measure.tcl]

# Differential output held at the end of p1 in each cycle of a pass, 5 ns before p1 falls
proc held_residues {folder pass} {
    set events [measure::read_events [file join $folder logic.log]]
    set wave [measure::read_wave [file join $folder vout.dat] 1]
    set start ""
    foreach event $events {
        lassign $event kind time value
        if {$kind eq "sample" && $value eq $pass} {
            set start $time
            break
        }
    }
    if {$start eq ""} {
        error "$folder: the event log has no $pass"
    }
    set residues {}
    for {set cycle 2} {$cycle <= 14} {incr cycle} {
        set t [expr {($start + ($cycle - 0.5) * $measure::tclk_ns - 5.0) * 1e-9}]
        lappend residues [measure::wave_at $wave 0 $t]
    }
    return [list $start $residues]
}

# Largest difference of the residues of one pass, each divided by its gain from the first
# residue (2 a cycle), in LSB of the 1 V differential full scale. Each run is read from its own
# start of the pass, so runs whose clocks start at different times compare.
proc residue_shift {folder reference pass} {
    lassign [held_residues $folder $pass] start residues
    lassign [held_residues $reference $pass] start_reference residues_reference
    set worst 0.0
    set gain 1.0
    foreach value $residues value_reference $residues_reference {
        set shift [expr {($value - $value_reference) / $gain * 1024.0}]
        if {abs($shift) > abs($worst)} {
            set worst $shift
        }
        set gain [expr {$gain * 2.0}]
    }
    return $worst
}

if {[info exists argv0] && [file tail $argv0] eq "residues.tcl"} {
    if {[llength $argv] != 2} {
        error "usage: tclsh residues.tcl RUN_FOLDER REFERENCE_FOLDER"
    }
    lassign $argv folder reference
    set worst 0.0
    foreach pass {pass0 pass1 passn} {
        set shift [residue_shift $folder $reference $pass]
        puts [format "%s: largest residue shift %+.4f LSB, referred to the first residue" $pass $shift]
        if {abs($shift) > abs($worst)} {
            set worst $shift
        }
    }
    puts [format "residue_shift_lsb = %.4f" [expr {abs($worst)}]]
}
