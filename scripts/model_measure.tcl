# Model record measurements
source [file join [file dirname [file normalize [info script]]] measure.tcl]
package require math::fourier

namespace eval model_measure {
    # Full scale, differential peak (V), and the code step of 10 bits over it
    variable full_scale 0.5
    variable lsb [expr {1.0 / 1024}]
    variable boltzmann 1.380649e-23
    # Decisions of a conversion; each stage is referred to the input by a gain of 2
    variable stages 11
}

# Read a record of the model testbench. Returns a dict: commits (list of {time alpha beta
# rounds}), failures (times of calibrations without a commit), times (s) and codes.
proc model_measure::read_record {path} {
    if {![file readable $path]} {
        error "no record at $path"
    }
    set channel [open $path]
    set commits {}
    set failures {}
    set times {}
    set codes {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} continue
        set kind [lindex $words 0]
        set numbers [lrange $words 1 end]
        foreach word $numbers {
            if {![string is double -strict $word]} {
                close $channel
                error "$path:$number: not a number '$word'"
            }
        }
        switch -- $kind {
            code {
                lassign $numbers time code
                if {[llength $numbers] != 2 || ![string is integer -strict $code] || $code < 0 || $code > 1023} {
                    close $channel
                    error "$path:$number: unreadable code line '$line'"
                }
                lappend times [expr {$time * 1e-9}]
                lappend codes $code
            }
            commit {
                if {[llength $numbers] != 4} {
                    close $channel
                    error "$path:$number: unreadable commit line '$line'"
                }
                lappend commits $numbers
            }
            calerr {
                if {[llength $numbers] != 1} {
                    close $channel
                    error "$path:$number: unreadable calibration failure '$line'"
                }
                lappend failures [lindex $numbers 0]
            }
            default {
                close $channel
                error "$path:$number: unknown line '$line'"
            }
        }
    }
    close $channel
    return [dict create commits $commits failures $failures times $times codes $codes]
}

# The committed set of a record: {alpha beta rounds}. A record whose calibration failed, or that
# committed more than once, has none.
proc model_measure::committed {record} {
    if {[llength [dict get $record failures]] > 0} {
        error "a calibration ended without a commit"
    }
    set commits [dict get $record commits]
    if {[llength $commits] != 1} {
        error "[llength $commits] commits in the record, expected one"
    }
    lassign [lindex $commits 0] time alpha beta rounds
    return [list $alpha $beta $rounds]
}

# SNDR of a tone from a three-parameter sine fit at its known frequency (Hz): the fitted tone's
# power over the power of what the fit leaves. Returns a dict with sndr_db, amplitude (codes),
# offset (codes) and error_rms (codes).
proc model_measure::sndr {times codes frequency} {
    if {[llength $codes] < 16} {
        error "[llength $codes] codes are too few for a sine fit"
    }
    lassign [measure::fit_sine $times $codes $frequency] sine residuals
    lassign $sine a b c
    set power 0.0
    foreach residual $residuals {
        set power [expr {$power + $residual * $residual}]
    }
    set power [expr {$power / [llength $residuals]}]
    if {$power <= 0.0} {
        error "the fit leaves no error, so the SNDR is unbounded"
    }
    set amplitude [expr {hypot($a, $b)}]
    return [dict create sndr_db [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $power)}] \
                amplitude $amplitude offset $c error_rms [expr {sqrt($power)}]]
}

# Static linearity from a histogram of a linear ramp from `from` to `to` (V, differential) that
# overdrives both ends. Each transition level is the ramp's value where the count of lower codes
# runs out. DNL is each code width over the mean width, for codes 1 to 1022, and INL is each
# transition's distance from the best-fit line through all of them, in mean code widths. Returns
# a dict with inl_max_lsb and dnl_max_lsb (largest magnitude, signed), dnl_min_lsb, missing_codes,
# gain (codes/V), mid_transition_lsb (the best-fit line's transition into code 512, in LSB from
# 0 V) and the lists inl and dnl.
proc model_measure::linearity {codes from to} {
    set count [llength $codes]
    if {$count < 1024} {
        error "$count codes are too few for a histogram of 1024 codes"
    }
    if {$to <= $from} {
        error "the ramp must rise"
    }
    set histogram [lrepeat 1024 0]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 1023} {
            error "'$code' is not a 10-bit code"
        }
        lset histogram $code [expr {[lindex $histogram $code] + 1}]
    }
    if {[lindex $histogram 0] == 0 || [lindex $histogram 1023] == 0} {
        error "the ramp does not reach both end codes"
    }

    # Transition levels T_1 to T_1023
    set below 0
    set levels {}
    for {set code 1} {$code <= 1023} {incr code} {
        incr below [lindex $histogram [expr {$code - 1}]]
        lappend levels [expr {$from + ($to - $from) * double($below) / $count}]
    }

    # Best-fit line through the transitions, and INL against it
    set indices {}
    for {set code 1} {$code <= 1023} {incr code} {
        lappend indices $code
    }
    lassign [measure::fit_line $indices $levels] line residuals
    lassign $line intercept slope
    if {$slope <= 0.0} {
        error "the transitions do not rise with the code"
    }
    set inl {}
    foreach residual $residuals {
        lappend inl [expr {$residual / $slope}]
    }

    # DNL of the inner codes
    set mean [expr {([lindex $levels end] - [lindex $levels 0]) / 1022.0}]
    set dnl {}
    set missing 0
    for {set index 0} {$index < 1022} {incr index} {
        set width [expr {[lindex $levels [expr {$index + 1}]] - [lindex $levels $index]}]
        if {$width <= 0.0} {
            incr missing
        }
        lappend dnl [expr {$width / $mean - 1.0}]
    }
    return [dict create inl_max_lsb [measure::worst $inl] dnl_max_lsb [measure::worst $dnl] \
                dnl_min_lsb [tcl::mathfunc::min {*}$dnl] missing_codes $missing \
                gain [expr {1.0 / $slope}] mid_transition_lsb [expr {$intercept / $slope + 512.0}] \
                inl $inl dnl $dnl]
}

# Power of each bin from 0 to N/2 of a record with its mean removed and no window; the length
# must be a power of two
proc model_measure::powers {codes} {
    set count [llength $codes]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "$count codes: the spectrum needs a power of two of at least 64"
    }
    set mean 0.0
    foreach code $codes {
        set mean [expr {$mean + $code}]
    }
    set mean [expr {$mean / $count}]
    set centred {}
    foreach code $codes {
        lappend centred [expr {$code - $mean}]
    }
    set power {}
    set index 0
    foreach bin [math::fourier::dft $centred] {
        if {$index > $count / 2} break
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
        incr index
    }
    return $power
}

# Spectrum of a coherent record with no window: the length must be a power of two and the tone
# must fall on a bin. Returns a dict with signal_bin, sndr_db, sfdr_db (tone over the largest
# other bin), thd_db (harmonics 2 to 5, folded) and enob.
proc model_measure::spectrum {codes} {
    set power [model_measure::powers $codes]
    set count [llength $codes]
    set half [expr {$count / 2}]

    # The tone is the largest bin; DC is left out
    set signal 1
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {[lindex $power $bin] > [lindex $power $signal]} {
            set signal $bin
        }
    }
    set tone [lindex $power $signal]
    if {$tone <= 0.0} {
        error "the record holds no tone"
    }
    if {$signal > 1 && [lindex $power [expr {$signal - 1}]] > 1e-3 * $tone
        || $signal < $half && [lindex $power [expr {$signal + 1}]] > 1e-3 * $tone} {
        error "the tone at bin $signal leaks into its neighbours: the record is not coherent"
    }
    set rest 0.0
    set spur 0.0
    for {set bin 1} {$bin <= $half} {incr bin} {
        if {$bin == $signal} continue
        set rest [expr {$rest + [lindex $power $bin]}]
        set spur [expr {max($spur, [lindex $power $bin])}]
    }
    set harmonics 0.0
    for {set order 2} {$order <= 5} {incr order} {
        set bin [expr {($order * $signal) % $count}]
        if {$bin > $half} {
            set bin [expr {$count - $bin}]
        }
        if {$bin != 0 && $bin != $signal} {
            set harmonics [expr {$harmonics + [lindex $power $bin]}]
        }
    }
    if {$rest <= 0.0} {
        error "the record holds nothing but the tone"
    }
    set sndr [expr {10.0 * log10($tone / $rest)}]
    return [dict create signal_bin $signal sndr_db $sndr sfdr_db [expr {10.0 * log10($tone / $spur)}] \
                thd_db [expr {$harmonics > 0.0 ? 10.0 * log10($harmonics / $tone) : -400.0}] \
                enob [expr {($sndr - 1.76) / 6.02}]]
}

# Input-referred noise of the model's sampling events (V rms) from its parameters: the input on
# Ch, Cs and Cf in every hold, Ch in every flip-around, and the OTA in both phases. Stage k is
# referred back by 2^k. Returns a dict of the terms and their total.
proc model_measure::noise_budget {params} {
    variable boltzmann
    variable stages
    foreach name {ch_ff cs_ff cf_ff temperature_c ota_noise_hold_uv ota_noise_flip_uv} {
        if {![dict exists $params $name] || ![string is double -strict [dict get $params $name]]} {
            error "noise budget: no number for $name"
        }
        set $name [dict get $params $name]
    }
    if {$ch_ff <= 0 || $cs_ff <= 0 || $cf_ff <= 0} {
        error "noise budget: capacitors must be positive"
    }
    set kt [expr {$boltzmann * ($temperature_c + 273.15)}]

    # Referral of a hold term (stage k input) and of a flip term (stage k output)
    set hold_sum 0.0
    set flip_sum 0.0
    for {set k 0} {$k < $stages} {incr k} {
        set hold_sum [expr {$hold_sum + pow(4.0, -$k)}]
        set flip_sum [expr {$flip_sum + pow(4.0, -($k + 1))}]
    }
    set terms [dict create \
        sample_ktc [expr {sqrt(2.0 * $kt / ($ch_ff * 1e-15))}] \
        hold_ktc [expr {sqrt(2.0 * $kt / (($cs_ff + $cf_ff) * 1e-15) * $hold_sum)}] \
        flip_ktc [expr {sqrt(2.0 * $kt / ($ch_ff * 1e-15) * $flip_sum)}] \
        ota_hold [expr {$ota_noise_hold_uv * 1e-6 * sqrt($hold_sum)}] \
        ota_flip [expr {$ota_noise_flip_uv * 1e-6 * sqrt($flip_sum)}]]
    set sampled 0.0
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value * $value}]
        if {[string match *_ktc $name]} {
            set sampled [expr {$sampled + $value * $value}]
        }
    }
    dict set terms ktc [expr {sqrt($sampled)}]
    dict set terms ota [expr {sqrt($total - $sampled)}]
    dict set terms total [expr {sqrt($total)}]
    return $terms
}
