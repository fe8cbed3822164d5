# Bench post-script tests
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set tclk [expr {1e3 / 3.0}]

# Run one post script, with its arguments, on a folder that holds the given files; returns {exit output}
proc post {script files args} {
    set folder [file join [tcltest::temporaryDirectory] [format "post_%d_%d" [pid] [clock clicks]]]
    file mkdir $folder
    dict for {name text} $files {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $::root scripts $script] {*}$args 2>@1} output]
    file delete -force $folder
    return [list $failed $output]
}

proc figure {output name} {
    if {![regexp "(?n)^$name = (\\S+)$" $output -> value]} {
        return ""
    }
    return $value
}

proc near {a b tolerance} {
    expr {$a ne "" && abs($a - $b) <= $tolerance}
}

# Eight conversions after a commit at 50 us, one more before it, levels -0.42 V to +0.42 V
proc dc_case {outlier_index outlier} {
    set levels {-0.42 -0.3 -0.18 -0.06 0.06 0.18 0.3 0.42}
    set log "sample 44050.000 conv\nvalid [format %.3f [expr {44050 + 13 * $::tclk}]] 999\n"
    append log "commit 50000.000 1.990000 0.995000\n"
    set wave ""
    set t 0.0
    foreach level $levels index {0 1 2 3 4 5 6 7} {
        set start [expr {52050.0 + 4000.0 * $index}]
        set code [expr {round(512 + 1024 * $level)}]
        if {$index == $outlier_index} {
            incr code $outlier
        }
        append log "sample [format %.3f $start] conv\n"
        append log "valid [format %.3f [expr {$start + 13 * $::tclk}]] $code\n"
        append wave [format "%.6e %.6e\n%.6e %.6e\n" [expr {($start - 200) * 1e-9}] $level [expr {($start + $::tclk + 200) * 1e-9}] $level]
    }
    return [dict create logic.log $log vin.dat [format "%.6e %.6e\n" 0.0 -0.42]$wave]
}

# One outlier e at x_j leaves e * (1 - 1/8 - (x_j - mean)^2 / Sxx) on the best-fit line
proc outlier_residual {index error} {
    set levels {-0.42 -0.3 -0.18 -0.06 0.06 0.18 0.3 0.42}
    set sxx 0.0
    foreach level $levels {
        set sxx [expr {$sxx + $level * $level}]
    }
    set x [lindex $levels $index]
    return [expr {abs($error * (1 - 1 / 8.0 - $x * $x / $sxx))}]
}

test dc-straight {a straight transfer has no INL} -body {
    lassign [post dc_transfer.tcl [dc_case -1 0]] failed output
    list $failed [expr {[figure $output inl_max_lsb] < 0.51}]
} -result {0 1}

foreach {name index error} {low-up 0 4 high-up 7 4 low-down 0 -4 middle-down 3 -4} {
    test dc-outlier-$name "an outlier ($name) gives its residual on the best-fit line" -body {
        lassign [post dc_transfer.tcl [dc_case $index $error]] failed output
        list $failed [near [figure $output inl_max_lsb] [outlier_residual $index $error] 0.5]
    } -result {0 1}
}

test dc-moved {an input that moves while it is sampled fails} -body {
    set files [dc_case -1 0]
    dict set files vin.dat "0.0 -0.42\n1e-3 0.42\n"
    lindex [post dc_transfer.tcl $files] 0
} -result 1

test dc-no-commit {a run that never commits fails} -body {
    set files [dc_case -1 0]
    dict set files logic.log [regsub -all {(?n)^commit.*\n} [dict get $files logic.log] ""]
    lassign [post dc_transfer.tcl $files] failed output
    list $failed [figure $output inl_max_lsb]
} -result {1 {}}

test dc-code-range {a code outside ten bits fails} -body {
    set files [dc_case -1 0]
    dict set files logic.log [string map {" 82\n" " 1030\n"} [dict get $files logic.log]]
    lassign [post dc_transfer.tcl $files] failed output
    list $failed [string match "*not a 10-bit code*" $output]
} -result {1 1}

test dc-missing {a missing waveform fails} -body {
    set files [dc_case -1 0]
    dict unset files vin.dat
    lindex [post dc_transfer.tcl $files] 0
} -result 1

# Sine: 8 conversions of a 116.76 kHz tone, sampled at the ends of their sample cycles
proc sine_case {amplitude outlier} {
    set log "commit 50000.000 1.990000 0.995000\n"
    for {set index 0} {$index < 8} {incr index} {
        set start [expr {52050.0 + 4000.0 * $index}]
        set t [expr {($start + $::tclk) * 1e-9}]
        set code [expr {512 + $amplitude * sin(2 * acos(-1) * 116.76e3 * $t)}]
        if {$index == 2} {
            set code [expr {$code + $outlier}]
        }
        append log "sample [format %.3f $start] conv\n"
        append log "valid [format %.3f [expr {$start + 13 * $::tclk}]] [expr {round($code)}]\n"
    }
    return [dict create logic.log $log]
}

test sine-exact {a rounded tone fits within rounding, with its own amplitude} -body {
    lassign [post sine.tcl [sine_case 456.0 0]] failed output
    regexp {amplitude (\S+) codes} $output -> amplitude
    list $failed [expr {[figure $output fit_error_lsb] < 0.7}] [near $amplitude 456.0 0.5]
} -result {0 1 1}

test sine-half {half the amplitude is seen as half} -body {
    lassign [post sine.tcl [sine_case 228.0 0]] failed output
    regexp {amplitude (\S+) codes} $output -> amplitude
    list $failed [near $amplitude 228.0 0.5]
} -result {0 1}

test sine-outlier {a code off by 6 shows as the largest residual, below 6} -body {
    lassign [post sine.tcl [sine_case 456.0 6.0]] failed output
    set error [figure $output fit_error_lsb]
    list $failed [expr {$error > 3.0 && $error < 6.7}]
} -result {0 1}

test sine-short {fewer than eight conversions fail} -body {
    set files [sine_case 456.0 0]
    set lines [split [string trim [dict get $files logic.log]] \n]
    dict set files logic.log [join [lrange $lines 0 end-2] \n]\n
    lindex [post sine.tcl $files] 0
} -result 1

# Wake: codes of 500 before power-down, release at 100 us
proc wake_case {first second} {
    set log "valid 60000.000 500\nvalid 64000.000 501\npowerdown 80000.000\nrelease 100000.000\n"
    append log "valid [format %.3f [expr {100000 + 17 * $::tclk}]] $first\n"
    append log "valid [format %.3f [expr {100000 + 29 * $::tclk}]] $second\n"
    return [dict create logic.log $log]
}

test wake-first {a good first code gives 17 cycles} -body {
    lassign [post wake.tcl [wake_case 502 501]] failed output
    list $failed [near [figure $output wake_us] [expr {17 * $::tclk * 1e-3}] 1e-3]
} -result {0 1}

test wake-second {a first code off by 2 pushes the figure to the next conversion} -body {
    lassign [post wake.tcl [wake_case 499 501]] failed output
    list $failed [near [figure $output wake_us] [expr {29 * $::tclk * 1e-3}] 1e-3]
} -result {0 1}

test wake-never {no good code after the release fails} -body {
    lindex [post wake.tcl [wake_case 400 400]] 0
} -result 1

test wake-no-release {a power-down never released fails} -body {
    lindex [post wake.tcl [dict create logic.log "valid 60000.000 500\npowerdown 80000.000\n"]] 0
} -result 1

# Alpha: held outputs of passes 0 and n with a common offset; their ratio is 1.99
proc alpha_case {alpha} {
    set pass0 2050.0
    set passn 11383.0
    set log "sample 2050.000 pass0\nsample 6717.000 pass1\nsample 11383.000 passn\ncommit 60000.000 $alpha 0.995000\n"
    set wave "0.0 0.0\n"
    foreach {start sign} [list $pass0 1 $passn -1] {
        foreach {cycle value} {2 0.125 3 0.24875} {
            set t [expr {$start + ($cycle - 0.5) * $::tclk - 5.0}]
            set held [expr {$sign * $value + 0.003}]
            append wave [format "%.6e %.6e\n%.6e %.6e\n" [expr {($t - 20) * 1e-9}] $held [expr {($t + 20) * 1e-9}] $held]
        }
    }
    append wave "1e-4 0.0\n"
    return [dict create logic.log $log vout.dat $wave]
}

test alpha-high {a logic alpha 0.001 above the residue's gives 0.0503%} -body {
    lassign [post alpha.tcl [alpha_case 1.991]] failed output
    list $failed [near [figure $output error_pct] [expr {100 * 0.001 / 1.99}] 1e-4]
} -result {0 1}

test alpha-low {a logic alpha 0.002 below gives 0.1005%, still positive} -body {
    lassign [post alpha.tcl [alpha_case 1.988]] failed output
    list $failed [near [figure $output error_pct] [expr {100 * 0.002 / 1.99}] 1e-4]
} -result {0 1}

test alpha-no-passn {a log without pass n fails} -body {
    set files [alpha_case 1.99]
    dict set files logic.log [regsub {(?n)^sample \S+ passn\n} [dict get $files logic.log] ""]
    lindex [post alpha.tcl $files] 0
} -result 1

# Converter bench: the parts run on one folder, and a part that fails fails the whole
test converter-relays {a part's figure comes through the wrapper} -body {
    lassign [post converter.tcl [sine_case 456.0 6.0] sine] failed output
    list $failed [expr {[figure $output fit_error_lsb] ne ""}]
} -result {0 1}

test converter-part-fails {a failing part prints no figure and leaves the others standing} -body {
    lassign [post converter.tcl [sine_case 456.0 6.0] sine wake] failed output
    list $failed [expr {[figure $output fit_error_lsb] ne ""}] [expr {[figure $output wake_us] ne ""}] [regexp {wake failed} $output]
} -result {0 1 0 1}

test converter-all-fail {a run where every part fails fails} -body {
    lindex [post converter.tcl [sine_case 456.0 6.0] wake dc_transfer] 0
} -result 1

test converter-prefix {a prefix renames the figures of its part alone} -body {
    lassign [post converter.tcl [sine_case 456.0 6.0] sine=tone_] failed output
    list $failed [expr {[figure $output tone_fit_error_lsb] ne ""}] [expr {[figure $output fit_error_lsb] ne ""}]
} -result {0 1 0}

cleanupTests
