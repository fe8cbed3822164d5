# Tests of the real-number model in Icarus
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_rtl_test_[pid]]
file mkdir $scratch

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The parameter file of the tests with lines replaced, removed (empty) or added (new names)
proc variant {changes} {
    set lines {}
    set done {}
    foreach line [split [string trim [read_text [file join $::cases model_params_unit.txt]]] \n] {
        set name [lindex $line 0]
        if {[dict exists $changes $name]} {
            lappend done $name
            if {[dict get $changes $name] ne ""} {
                lappend lines [dict get $changes $name]
            }
        } else {
            lappend lines $line
        }
    }
    dict for {name line} $changes {
        if {$name ni $done} {
            lappend lines $line
        }
    }
    set path [file join $::scratch params_[clock clicks].txt]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Compile the analog testbench, and the logic testbench through its make rule
puts "compiling the model testbenches"
exec iverilog -g2012 -s model_analog_tb -o [file join $scratch unit.vvp] \
    [file join $root rtl model donacyc_analog_model.sv] [file join $cases model_analog_tb.sv] 2>@1
exec make -s -C $root [file join $scratch donacyc_model_bench.vvp] 2>@1

proc unit {args} {
    set status [catch {exec vvp -n [file join $::scratch unit.vvp] {*}$args 2>@1} output]
    list $status $output
}

# Run the model with the logic on a DC level; returns {alpha beta codes}
proc convert {params level} {
    set record [file join $::scratch record_[clock clicks].txt]
    exec vvp -n [file join $::scratch donacyc_model_bench.vvp] +model_params=$params +record=$record \
        +stimulus=ramp +from=$level +to=$level +samples=3 +cal_avg=0 2>@1
    set alpha ""
    set beta ""
    set codes {}
    foreach line [split [read_text $record] \n] {
        switch -- [lindex $line 0] {
            commit { lassign $line - - alpha beta }
            code { lappend codes [lindex $line 2] }
        }
    }
    list $alpha $beta $codes
}

# Equations of the analog model against numbers by hand
test analog-equations {thresholds with their offsets, residues, hold and noise sigmas} -body {
    lassign [unit +model_params=[file join $cases model_params_unit.txt]] status output
    list $status [regexp {10 passed, 0 failed} $output]
} -result {0 1}

test analog-noise {the spread of the sampled input with noise on} -body {
    lassign [unit +model_params=[variant {noise {noise 1}}]] status output
    list $status [regexp {2 passed, 0 failed} $output]
} -result {0 1}

# The loop: alpha = 2.02 / (1 + 1/500) / (1 + 1/800) = 2.01345 and beta = 1.02 / 1.002 / 1.00125 =
# 1.01669; twelve decisions leave the calibration within 0.05% of them
test loop-calibration {the committed set of a loop with known errors} -body {
    lassign [convert [file join $cases model_params_unit.txt] 0.2] alpha beta codes
    list [near $alpha 2.01345 1.0e-3] [near $beta 1.01669 5.0e-4] $codes
} -result {1 1 {717 717 717}}

test loop-levels {calibrated codes of DC levels: 512 + 1024 v, rounded} -body {
    list [lindex [convert [file join $cases model_params_unit.txt] 0.4] 2] \
        [lindex [convert [file join $cases model_params_unit.txt] -0.3] 2]
} -result {{922 922 922} {205 205 205}}

test loop-sampling-gain {a VIN path 1% above the VCAL path moves the slope to 1024 g_in / g_cal} -body {
    lindex [convert [variant {g_in {g_in 1.01}}] 0.4] 2
} -result {926 926 926}

# A list of DC levels, each conversion with its own
proc convert_levels {levels {samples ""}} {
    set path [file join $::scratch levels_[clock clicks].txt]
    set channel [open $path w]
    puts -nonewline $channel $levels
    close $channel
    if {$samples eq ""} {
        set samples [llength $levels]
    }
    set record [file join $::scratch record_[clock clicks].txt]
    set status [catch {exec vvp -n [file join $::scratch donacyc_model_bench.vvp] \
        +model_params=[file join $::cases model_params_unit.txt] +record=$record +stimulus=levels \
        +levels=$path +samples=$samples +cal_avg=0 2>@1} output]
    set codes {}
    if {!$status} {
        foreach line [split [read_text $record] \n] {
            if {[lindex $line 0] eq "code"} {
                lappend codes [lindex $line 2]
            }
        }
    }
    list $status $codes $output
}

test loop-level-list {each conversion of a level list takes its own level} -body {
    lrange [convert_levels "0.2\n0.2\n-0.3\n-0.3\n0.4\n0.4\n"] 0 1
} -result {0 {717 717 205 205 922 922}}

test levels-garbled {an unreadable level stops the run} -body {
    lassign [convert_levels "0.2\n0.2x\n"] status codes output
    list $status [regexp {unreadable level} $output]
} -result {1 1}

test levels-few {fewer levels than samples stop the run} -body {
    lassign [convert_levels "0.2\n0.3\n" 3] status codes output
    list $status [regexp {2 levels for 3 samples} $output]
} -result {1 1}

# Parameter files that must stop the simulation
test params-missing {a missing parameter stops the run} -body {
    lassign [unit +model_params=[variant {cap_ratio {}}]] status output
    list $status [regexp {parameter 'cap_ratio' is missing} $output]
} -result {1 1}

test params-garbled {a value that is not a number stops the run} -body {
    lassign [unit +model_params=[variant {g_cal {g_cal 0.99x}}]] status output
    list $status [regexp {expected 'name value'} $output]
} -result {1 1}

test params-no-value {a name without a value stops the run} -body {
    lassign [unit +model_params=[variant {hold_feedback hold_feedback}]] status output
    list $status [regexp {expected 'name value'} $output]
} -result {1 1}

test params-unknown {an unknown name stops the run} -body {
    lassign [unit +model_params=[variant {alpha {alpha 2.0}}]] status output
    list $status [regexp {unknown parameter 'alpha'} $output]
} -result {1 1}

test params-twice {a name given twice stops the run} -body {
    set path [variant {}]
    set channel [open $path a]
    puts $channel "cap_ratio 1.0"
    close $channel
    lassign [unit +model_params=$path] status output
    list $status [regexp {'cap_ratio' given twice} $output]
} -result {1 1}

test params-noise {a noise setting other than 0 or 1 stops the run} -body {
    lassign [unit +model_params=[variant {noise {noise 2}}]] status output
    list $status [regexp {noise must be 0 or 1} $output]
} -result {1 1}

test params-no-file {a missing file stops the run} -body {
    lassign [unit +model_params=[file join $cases no_such_params.txt]] status output
    list $status [regexp {cannot open parameter file} $output]
} -result {1 1}

test params-no-plusarg {a run without a parameter file stops} -body {
    lassign [unit] status output
    list $status [regexp {no \+model_params=FILE} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests
