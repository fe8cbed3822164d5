# Tests of the model record measurements
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_measure.tcl]
set cases [file join $root tests cases]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Gaussian numbers from a fixed seed
expr {srand(7)}
proc gaussian {} {
    expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}
}

# A 10-bit quantizer of a differential input (V), full scale +-0.5 V
proc quantize {v} {
    set code [expr {int(floor(($v + 0.5) * 1024.0))}]
    expr {$code < 0 ? 0 : ($code > 1023 ? 1023 : $code)}
}

# Tone records at 250 kS/s: times (s) and values
proc tone {count cycles amplitude offset noise} {
    set times {}
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$k / 250e3}]
        lappend times $t
        lappend values [expr {$offset + $amplitude * sin(2.0 * acos(-1) * $cycles * $k / $count + 0.3) + $noise * [gaussian]}]
    }
    list $times $values
}

# SNDR from the sine fit
test sndr-noise {a tone with known noise gives its SNDR} -body {
    lassign [tone 4096 1913 400.0 512.0 2.0] times values
    set result [model_measure::sndr $times $values [expr {250e3 * 1913 / 4096.0}]]
    # 400^2 / 2 / 2^2 = 20000, 43.01 dB
    list [near [dict get $result sndr_db] 43.01 0.2] [near [dict get $result amplitude] 400.0 0.2] \
        [near [dict get $result offset] 512.0 0.1] [near [dict get $result error_rms] 2.0 0.05]
} -result {1 1 1 1}

test sndr-quantized {a -1 dBFS tone through an ideal 10-bit quantizer gives about 61 dB} -body {
    lassign [tone 4096 1913 [expr {0.5 * pow(10, -0.05)}] 0.0 0.0] times values
    set codes [lmap v $values {quantize $v}]
    set result [model_measure::sndr $times $codes [expr {250e3 * 1913 / 4096.0}]]
    near [dict get $result sndr_db] 60.96 0.3
} -result 1

test sndr-frequency {a fit at the wrong frequency leaves the tone in the error} -body {
    lassign [tone 4096 1913 400.0 512.0 0.5] times values
    set result [model_measure::sndr $times $values [expr {250e3 * 1915 / 4096.0}]]
    expr {[dict get $result sndr_db] < 10}
} -result 1

test sndr-short {a record of a few codes fails} -body {
    model_measure::sndr {0 1 2} {1 2 3} 1e3
} -returnCodes error -match glob -result {*too few*}

test sndr-lengths {times and codes of unequal length fail} -body {
    lassign [tone 64 5 400.0 512.0 1.0] times values
    model_measure::sndr [lrange $times 1 end] $values 1e3
} -returnCodes error -match glob -result {*against*}

# Histogram linearity of a ramp from -0.52 to +0.52 V
proc ramp_codes {count transfer} {
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {-0.52 + 1.04 * ($k + 0.5) / $count}]
        lappend codes [{*}$transfer $v]
    }
    return $codes
}

# A quantizer whose transitions are moved: moves is a dict of code and shift in LSB
proc moved {moves v} {
    set code [quantize $v]
    dict for {transition shift} $moves {
        set level [expr {($transition + $shift) / 1024.0 - 0.5}]
        if {$code == $transition && $v < $level} {
            set code [expr {$transition - 1}]
        } elseif {$code == $transition - 1 && $v >= $level} {
            set code $transition
        }
    }
    return $code
}

proc scaled {gain v} {
    quantize [expr {$gain * $v}]
}

test linearity-ideal {an ideal quantizer has no INL or DNL} -body {
    set result [model_measure::linearity [ramp_codes 131072 quantize] -0.52 0.52]
    list [near [dict get $result inl_max_lsb] 0 0.02] [near [dict get $result dnl_max_lsb] 0 0.02] \
        [dict get $result missing_codes] [near [dict get $result gain] 1024 0.2] [near [dict get $result mid_transition_lsb] 0 0.05]
} -result {1 1 0 1 1}

test linearity-gain {a gain of 1.01 shows in the slope} -body {
    set result [model_measure::linearity [ramp_codes 131072 {scaled 1.01}] -0.52 0.52]
    near [dict get $result gain] 1034.24 0.3
} -result 1

# Transition 600 moved by +0.5 LSB and 300 by -0.3 LSB, then the other way round
test linearity-worst-up {the larger INL is the worst, with its sign} -body {
    set result [model_measure::linearity [ramp_codes 131072 {moved {600 0.5 300 -0.3}}] -0.52 0.52]
    list [near [dict get $result inl_max_lsb] 0.5 0.03] [near [lindex [dict get $result dnl] 598] 0.5 0.03] \
        [near [lindex [dict get $result dnl] 599] -0.5 0.03]
} -result {1 1 1}

test linearity-worst-down {the same moves with their signs swapped} -body {
    set result [model_measure::linearity [ramp_codes 131072 {moved {600 -0.5 300 0.3}}] -0.52 0.52]
    list [near [dict get $result inl_max_lsb] -0.5 0.03] [near [dict get $result dnl_max_lsb] -0.5 0.03]
} -result {1 1}

test linearity-missing {a transition moved onto the next leaves a missing code} -body {
    set result [model_measure::linearity [ramp_codes 131072 {moved {700 1.0}}] -0.52 0.52]
    list [dict get $result missing_codes] [near [dict get $result dnl_min_lsb] -1.0 0.03]
} -result {1 1}

test linearity-short-ramp {a ramp that misses an end code fails} -body {
    set codes [lmap code [ramp_codes 65536 quantize] {expr {$code == 1023 ? 1022 : $code}}]
    model_measure::linearity $codes -0.52 0.52
} -returnCodes error -match glob -result {*both end codes*}

test linearity-garbled {a code outside 10 bits fails} -body {
    set codes [ramp_codes 65536 quantize]
    lset codes 100 1024
    model_measure::linearity $codes -0.52 0.52
} -returnCodes error -match glob -result {*10-bit*}

test linearity-few {too few codes fail} -body {
    model_measure::linearity {0 1023} -0.52 0.52
} -returnCodes error -match glob -result {*too few*}

# Spectrum of a coherent record
test spectrum-quantized {a quantized coherent tone: its bin and about 61 dB} -body {
    lassign [tone 4096 1913 [expr {0.5 * pow(10, -0.05)}] 0.0 0.0] times values
    set result [model_measure::spectrum [lmap v $values {quantize $v}]]
    list [dict get $result signal_bin] [near [dict get $result sndr_db] 60.96 0.5]
} -result {1913 1}

test spectrum-harmonic {a second harmonic 50 dB down sets THD and SFDR} -body {
    set codes {}
    for {set k 0} {$k < 4096} {incr k} {
        set phase [expr {2.0 * acos(-1) * 1913 * $k / 4096.0}]
        lappend codes [expr {512 + 400 * sin($phase) + 400 * pow(10, -2.5) * sin(2 * $phase) + 0.01 * [gaussian]}]
    }
    set result [model_measure::spectrum $codes]
    list [near [dict get $result thd_db] -50 0.1] [near [dict get $result sfdr_db] 50 0.1] [near [dict get $result sndr_db] 50 0.1]
} -result {1 1 1}

test spectrum-incoherent {a tone off its bin fails} -body {
    lassign [tone 4096 1913.4 400.0 512.0 0.1] times values
    model_measure::spectrum $values
} -returnCodes error -match glob -result {*not coherent*}

test spectrum-length {a record that is not a power of two fails} -body {
    model_measure::spectrum [lrepeat 1000 1]
} -returnCodes error -match glob -result {*power of two*}

# Noise budget: 0.5 pF capacitors at 125 C; kT/C = 1.099e-8 V^2 on each half
set budget_params {ch_ff 500 cs_ff 250 cf_ff 250 temperature_c 125 ota_noise_hold_uv 100 ota_noise_flip_uv 0}

test budget-terms {each term against kT/C by hand} -body {
    set terms [model_measure::noise_budget $budget_params]
    set ktc [expr {1.380649e-23 * 398.15 / 0.5e-12}]
    set hold [expr {(1 - pow(4, -11)) * 4 / 3.0}]
    list [near [dict get $terms sample_ktc] [expr {sqrt(2 * $ktc)}] 1e-9] \
        [near [dict get $terms hold_ktc] [expr {sqrt(2 * $ktc * $hold)}] 1e-9] \
        [near [dict get $terms flip_ktc] [expr {sqrt(2 * $ktc * $hold / 4)}] 1e-9] \
        [near [dict get $terms ota_hold] [expr {100e-6 * sqrt($hold)}] 1e-12] \
        [near [dict get $terms ota] [expr {100e-6 * sqrt($hold)}] 1e-12] \
        [near [dict get $terms total] [expr {sqrt(2 * $ktc * (1 + $hold * 1.25) + 1e-8 * $hold)}] 1e-9]
} -result {1 1 1 1 1 1}

test budget-missing {a missing parameter fails} -body {
    model_measure::noise_budget [dict remove $budget_params ch_ff]
} -returnCodes error -match glob -result {*ch_ff*}

test budget-garbled {a parameter that is not a number fails} -body {
    model_measure::noise_budget [dict replace $budget_params cs_ff 250f]
} -returnCodes error -match glob -result {*cs_ff*}

# Records of the model testbench
proc record_file {text} {
    set path [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_record_[pid]_[clock clicks].txt]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test record-read {codes, times and the committed set are read} -body {
    set path [record_file "commit 100.0 1.998 1.003 2\ncode 2000.0 512\ncode 6000.0 700\n"]
    set record [model_measure::read_record $path]
    file delete $path
    lassign [dict get $record times] first second
    list [dict get $record codes] [near $first 2e-6 1e-15] [near $second 6e-6 1e-15] [model_measure::committed $record]
} -result {{512 700} 1 1 {1.998 1.003 2}}

test record-calerr {a failed calibration leaves no committed set} -body {
    set path [record_file "calerr 100.0\ncommit 200.0 1.998 1.003 2\n"]
    set record [model_measure::read_record $path]
    file delete $path
    model_measure::committed $record
} -returnCodes error -match glob -result {*without a commit*}

test record-no-commit {a record without a commit has no set} -body {
    set path [record_file "code 2000.0 512\n"]
    set record [model_measure::read_record $path]
    file delete $path
    model_measure::committed $record
} -returnCodes error -match glob -result {0 commits*}

test record-garbled {a garbled code line fails} -body {
    set path [record_file "code 2000.0 51x\n"]
    catch {model_measure::read_record $path} message
    file delete $path
    set message
} -match glob -result {*not a number*}

test record-range {a code beyond 10 bits fails} -body {
    set path [record_file "code 2000.0 1024\n"]
    catch {model_measure::read_record $path} message
    file delete $path
    set message
} -match glob -result {*unreadable code*}

test record-missing {a missing record fails} -body {
    model_measure::read_record [file join $cases no_such_record.txt]
} -returnCodes error -match glob -result {no record*}

cleanupTests
