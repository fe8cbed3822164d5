# Model agreement figure
set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here model_measure.tcl]

namespace eval agreement {
    # Conversions of each level on the model; the last one is compared
    variable repeats 2
}

# Calibrated levels and codes of the transistor run: the first 8 conversions after the commit,
# each with the input that it sampled
proc agreement::transistor_levels {events wave} {
    set commit [measure::first_commit $events]
    set levels {}
    set codes {}
    foreach pair [measure::conversions $events] {
        lassign $pair start code
        if {$start < $commit} continue
        lappend levels [measure::wave_at $wave 0 [expr {($start + $measure::tclk_ns) * 1e-9}]]
        lappend codes $code
        if {[llength $codes] == 8} break
    }
    if {[llength $codes] < 8} {
        error "only [llength $codes] calibrated conversions on transistors, 8 are needed"
    }
    return [list $levels $codes]
}

# Last code of each level in a model record that converted each level `repeats` times
proc agreement::model_codes {record levels repeats} {
    set codes [dict get $record codes]
    if {[llength [dict get $record commits]] != 1} {
        error "the model committed [llength [dict get $record commits]] sets, one is needed"
    }
    if {[llength $codes] != [llength $levels] * $repeats} {
        error "the model recorded [llength $codes] codes, [expr {[llength $levels] * $repeats}] expected"
    }
    set last {}
    for {set index 0} {$index < [llength $levels]} {incr index} {
        lappend last [lindex $codes [expr {($index + 1) * $repeats - 1}]]
    }
    return $last
}

# Largest code difference, model against transistors, signed
proc agreement::worst_difference {model transistors} {
    if {[llength $model] != [llength $transistors] || [llength $model] == 0} {
        error "[llength $model] model codes against [llength $transistors] transistor codes"
    }
    set differences {}
    foreach a $model b $transistors {
        lappend differences [expr {$a - $b}]
    }
    return [measure::worst $differences]
}

# Run the model over the levels with the parameters of the block runs; returns its record
proc agreement::run_model {folder levels repeats} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set levels_file [file join $folder agreement_levels.txt]
    set channel [open $levels_file w]
    foreach level $levels {
        for {set count 0} {$count < $repeats} {incr count} {
            puts $channel [format "%.6f" $level]
        }
    }
    close $channel

    set image [file join $folder donacyc_model_bench.vvp]
    exec make -s -C $root $image 2>@1
    set record_file [file join $folder agreement_record.txt]
    file delete -force $record_file
    set log [file join $folder agreement.log]
    exec sh -c "cd '$folder' && vvp -n '$image' +model_params=model_params.txt +record=$record_file +cal_avg=0 +stimulus=levels +levels=$levels_file +samples=[expr {[llength $levels] * $repeats}] > '$log' 2>&1"
    return [model_measure::read_record $record_file]
}

if {[info exists argv0] && [file tail $argv0] eq "agreement.tcl"} {
    set folder $env(SIGNOFF_DIR)
    if {![file readable [file join $folder model_params.txt]]} {
        error "no model parameters in $folder: the block runs did not run"
    }
    set events [measure::read_events [file join $folder logic.log]]
    set wave [measure::read_wave [file join $folder vin.dat] 1]
    lassign [agreement::transistor_levels $events $wave] levels codes
    set record [agreement::run_model $folder $levels $agreement::repeats]
    set model [agreement::model_codes $record $levels $agreement::repeats]
    lassign [lindex [dict get $record commits] 0] -> alpha beta rounds
    puts [format "model committed alpha %.6f beta %.6f after %d rounds" $alpha $beta $rounds]
    foreach level $levels a $model b $codes {
        puts [format "level %+.4f V  model %4d  transistors %4d" $level $a $b]
    }
    puts "model_agreement_lsb = [expr {abs([agreement::worst_difference $model $codes])}]"
}
