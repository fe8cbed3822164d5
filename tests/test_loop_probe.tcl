# Known-answer tests of the loop probe and the combination of Tian's injections
# (benches/loop_probe.sp), which the stability bench uses for every differential loop
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] loop_probe_test_[pid]]

# Run the known loops against a probe file; returns a dict of the figures named, or fails where
# one of them is not printed
proc known_loops {probe {names {re_f im_f re_p im_p re_r im_r crossing_mhz margin_deg lag_deg turn_deg unstable_deg}}} {
    set folder [file join $::scratch [clock clicks]]
    file mkdir [file join $folder benches] [file join $folder tests cases]
    file copy $probe [file join $folder benches loop_probe.sp]
    file copy [file join $::root tests cases loop_known.sp] [file join $folder tests cases]
    set deck [file join $folder tests cases loop_known.sp]
    set output [exec ngspice -b $deck 2>@1]
    set figures {}
    foreach name $names {
        if {![regexp "(?n)^$name\\s*=\\s*(\\S+)$" $output -> value] || ![string is double -strict $value]} {
            error "$name not printed: $output"
        }
        dict set figures $name $value
    }
    return $figures
}

# A copy of the probe file with one line changed
proc mutated {from to} {
    set channel [open [file join $::root benches loop_probe.sp]]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {
        error "no '$from' in the probe file"
    }
    file mkdir $::scratch
    set copy [file join $::scratch mutated_[clock clicks].sp]
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

test flat {a = 10 behind 1 kohm into 1 kohm gives T = 5} -body {
    set t [known_loops [file join $root benches loop_probe.sp]]
    list [near [dict get $t re_f] 5.0 0.005] [near [dict get $t im_f] 0.0 0.005]
} -result {1 1}

test pole {at the load pole T is 5 / (1 + j), lagging by 45 degrees} -body {
    set t [known_loops [file join $root benches loop_probe.sp]]
    list [near [dict get $t re_p] 2.5 0.005] [near [dict get $t im_p] -2.5 0.005]
} -result {1 1}

test ratio {with 3 kohm on the driver side T = 10 / 4 = 2.5} -body {
    set t [known_loops [file join $root benches loop_probe.sp]]
    list [near [dict get $t re_r] 2.5 0.005] [near [dict get $t im_r] 0.0 0.005]
} -result {1 1}

test margin {the pole loop crosses at 4.899 MHz with 101.54 degrees of margin} -body {
    set t [known_loops [file join $root benches loop_probe.sp]]
    list [near [dict get $t crossing_mhz] 4.899 0.01] [near [dict get $t margin_deg] 101.54 0.1]
} -result {1 1}

test margin-turns {a margin takes the lag at the crossing within one turn, and keeps its sign} -body {
    set t [known_loops [file join $root benches loop_probe.sp]]
    list [dict get $t lag_deg] [dict get $t turn_deg] [dict get $t unstable_deg]
} -result {48.1 48.1 -20}

test margin-no-turn {a margin that adds 180 to the phase as it stands is caught} -body {
    set t [known_loops [mutated {(180 + pc - 360 * ceil(pc / 360))} {(180 + pc)}]]
    list [near [dict get $t margin_deg] 101.54 0.1] [dict get $t turn_deg]
} -result {0 408.1}

# The same cases catch a current ratio with its sign flipped (which gives T = -61 on the flat
# loop) or doubled
test flipped-ratio {a current ratio of -(1 - ib) / ib is caught} -body {
    set t [known_loops [mutated {((1 - ib) / ib)} {(-(1 - ib) / ib)}]]
    list [near [dict get $t re_f] -61.0 0.1] [near [dict get $t re_f] 5.0 0.5]
} -result {1 0}

test doubled-ratio {a current ratio of 2 (1 - ib) / ib is caught} -body {
    set t [known_loops [mutated {((1 - ib) / ib)} {(2 * (1 - ib) / ib)}]]
    list [near [dict get $t re_f] 5.0 0.5] [near [dict get $t re_r] 2.5 0.25]
} -result {0 0}

test swapped-sides {a voltage ratio taken the other way round is caught} -body {
    set copy [mutated {((tv * loop_ti(ib) - 1) / (tv + loop_ti(ib) + 2))} {((1 / tv * loop_ti(ib) - 1) / (1 / tv + loop_ti(ib) + 2))}]
    set t [known_loops $copy re_f]
    near [dict get $t re_f] 5.0 0.5
} -result 0

test missing-probe {a probe file without the combination fails} -body {
    known_loops [mutated {define loop_return} {define other_name}]
} -returnCodes error -match glob -result {*not printed*}

file delete -force $scratch
cleanupTests
