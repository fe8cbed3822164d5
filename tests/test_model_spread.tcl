# Committed-set spread tests
package require tcltest
namespace import tcltest::*
set argv0 test
source [file join [file dirname [info script]] .. scripts model_spread.tcl]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# 1.9 and 2.1 about 2.0: sample deviation 0.141421, so 7.0711% of the mean
test spread-known {a known pair gives its mean and relative deviation} -body {
    lassign [model_spread::spread {1.9 2.1}] mean pct
    list [near $mean 2.0 1e-12] [near $pct 7.0710678 1e-6]
} -result {1 1}

test spread-order {the order of the values does not matter} -body {
    lassign [model_spread::spread {1.0 2.0 4.0}] mean_a pct_a
    lassign [model_spread::spread {4.0 1.0 2.0}] mean_b pct_b
    list [near $mean_a $mean_b 1e-12] [near $pct_a $pct_b 1e-12] [near $pct_a 65.4654 1e-3]
} -result {1 1 1}

test spread-equal {equal values have no spread} -body {
    lindex [model_spread::spread {1.5 1.5 1.5}] 1
} -result 0.0

test spread-one {one value fails} -body {
    model_spread::spread {2.0}
} -returnCodes error -match glob -result {*at least 2*}

test spread-garbled {a value that is no number fails} -body {
    model_spread::spread {2.0 x}
} -returnCodes error -match glob -result {*not a number*}

test seed-rewrite {the copy has noise on and the new seed} -body {
    set source [makeFile "g_in 1.0\nnoise 0\nnoise_seed 1\n" spread_source.txt]
    set target [makeFile {} spread_target.txt]
    model_spread::with_seed $source $target 7
    set channel [open $target]
    set text [read $channel]
    close $channel
    list [regexp -line {^noise 1$} $text] [regexp -line {^noise_seed 7$} $text] [regexp -line {^g_in 1.0$} $text]
} -result {1 1 1}

test seed-missing {a file without the noise lines fails} -body {
    set source [makeFile "g_in 1.0\n" spread_bare.txt]
    model_spread::with_seed $source [makeFile {} spread_out.txt] 3
} -returnCodes error -match glob -result {*no noise*}

test run-missing {a folder without a model bench run fails} -body {
    model_spread::run [file join [temporaryDirectory] nothing_here]
} -returnCodes error -match glob -result {*run the model bench there first*}

cleanupTests
