# Tests of the model parameter extraction
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc scratch_file {} {
    file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_params_[pid]_[clock clicks].txt
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Noise listings of one phase, from 100 Hz and from 1 MHz: the OTA's sources of one copy, its
# flicker, shot and poly-resistor parts, and the rest. The gate shot noise comes from the second
# listing, every other source from the first.
set low [file join $cases model_noise_listing.txt]
set high [file join $cases model_noise_listing_1mhz.txt]

test noise-hold {the OTA part of the hold copy leaves out device totals and counts repeated sources} -body {
    set split [model_params::noise_split $low $high xh]
    list [near [dict get $split ota] [expr {sqrt(30) * 1e-6}] 1e-10] [near [dict get $split ota_flicker] 4e-6 1e-12] \
        [near [dict get $split ota_shot] 2e-6 1e-12] [near [dict get $split rppd] 1e-6 1e-12] \
        [near [dict get $split rest] [expr {sqrt(148) * 1e-6}] 1e-10] [near [dict get $split total] 51.7107e-6 1e-9]
} -result {1 1 1 1 1 1}

test noise-flip {the other copy of the same listings} -body {
    set split [model_params::noise_split $low $high xf]
    list [near [dict get $split ota] 2e-6 1e-12] [near [dict get $split rppd] 0 0] \
        [near [dict get $split rest] [expr {sqrt(174) * 1e-6}] 1e-10]
} -result {1 1 1}

test noise-listing-total {a listing's total is its onoise_total} -body {
    lassign [model_params::noise_listing $high] total sources
    list [near $total 11.8072e-6 1e-9] [llength $sources]
} -result {1 9}

test noise-total {sources that do not add up to the total fail} -body {
    model_params::noise_split [file join $cases model_noise_total.txt] $high xh
} -returnCodes error -match glob -result {*add up*}

test noise-other {listings of different sources fail} -body {
    model_params::noise_split $low [file join $cases model_noise_listing_other.txt] xh
} -returnCodes error -match glob -result {*different sources*}

test noise-garbled {a garbled line fails} -body {
    model_params::noise_split [file join $cases model_noise_garbled.txt] $high xh
} -returnCodes error -match glob -result {*unreadable line*}

test noise-missing {a missing listing fails} -body {
    model_params::noise_split $low [file join $cases no_such_listing.txt] xh
} -returnCodes error -match glob -result {no noise listing*}

# Names of the parameter file
test names-gain {gain-table names in whole millivolts with their sign} -body {
    list [model_params::gain_name -800] [model_params::gain_name 0] [model_params::gain_name 300]
} -result {ota_gain_db_n800 ota_gain_db_0 ota_gain_db_p300}

test names-count {every parameter once, the gain table in order} -body {
    set names [model_params::names]
    list [llength $names] [llength [lsort -unique $names]] [lindex $names 15] [lindex $names end]
} -result {32 32 ota_gain_db_n800 ota_gain_db_p800}

# Parameter file
proc full_params {} {
    set params {}
    set value 1
    foreach name [model_params::names] {
        dict set params $name $value
        incr value
    }
    return $params
}

test write-file {the file holds each parameter with its value, then the noise setting} -body {
    set ::env(SIGNOFF_CORNER) ss_hot
    set path [scratch_file]
    model_params::write $path [full_params] 0 7
    set lines [split [string trim [read_text $path]] \n]
    file delete $path
    list [llength $lines] [lindex $lines 1] [lindex $lines 16] [lindex $lines end-1] [lindex $lines end]
} -result {35 {g_in 1} {ota_gain_db_n800 16} {noise 0} {noise_seed 7}}

test write-missing {a missing parameter fails} -body {
    set ::env(SIGNOFF_CORNER) ss_hot
    set path [scratch_file]
    set failed [catch {model_params::write $path [dict remove [full_params] cap_ratio] 1 1} message]
    file delete -force $path
    list $failed $message
} -result {1 {parameter cap_ratio has no value}}

test write-garbled {a parameter that is not a number fails} -body {
    set ::env(SIGNOFF_CORNER) ss_hot
    set path [scratch_file]
    set failed [catch {model_params::write $path [dict replace [full_params] g_in 0.99x] 1 1} message]
    file delete -force $path
    list $failed $message
} -result {1 {parameter g_in is '0.99x', not a number}}

test write-noise {a noise setting other than 0 or 1 fails} -body {
    model_params::write [scratch_file] [full_params] 2 1
} -returnCodes error -match glob -result {noise must be 0 or 1*}

cleanupTests
