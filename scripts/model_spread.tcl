# Spread of the committed set on the model
set here [file dirname [file normalize [info script]]]
source [file join $here model_measure.tcl]

namespace eval model_spread {
    variable seeds 20
    variable averages {0 4}
}

# Mean and relative standard deviation (%) of a list, the sample deviation over n - 1
proc model_spread::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count values, at least 2 are needed for a spread"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number '$value'"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {100.0 * sqrt($squares / ($count - 1)) / abs($mean)}]]
}

# Copy a parameter file with noise on and another seed
proc model_spread::with_seed {source target seed} {
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    set found 0
    foreach line $lines {
        if {[regexp {^noise_seed\s} $line]} {
            set line "noise_seed $seed"
            incr found
        } elseif {[regexp {^noise\s} $line]} {
            set line "noise 1"
            incr found
        }
        lappend out $line
    }
    if {$found != 2} {
        error "$source has no noise and noise_seed lines"
    }
    set channel [open $target w]
    puts $channel [join $out \n]
    close $channel
}

# Calibrate once for each seed and CAL_AVG in the run folder of a model bench
proc model_spread::run {folder} {
    variable seeds
    variable averages
    set image [file join $folder donacyc_model_bench.vvp]
    set parameters [file join $folder model_params.txt]
    foreach path [list $image $parameters] {
        if {![file readable $path]} {
            error "no [file tail $path] in $folder: run the model bench there first"
        }
    }
    set results {}
    foreach average $averages {
        set alphas {}
        set betas {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set seeded [file join $folder spread_params.txt]
            set record [file join $folder spread_record.txt]
            model_spread::with_seed $parameters $seeded $seed
            file delete -force $record
            exec sh -c "cd '$folder' && vvp -n '$image' +model_params=$seeded +record=$record +cal_avg=$average +samples=1 +stimulus=levels +levels=[file join $folder spread_levels.txt] > spread.log 2>&1"
            lassign [model_measure::committed [model_measure::read_record $record]] alpha beta
            lappend alphas $alpha
            lappend betas $beta
        }
        lassign [model_spread::spread $alphas] alpha_mean alpha_pct
        lassign [model_spread::spread $betas] beta_mean beta_pct
        puts [format "CAL_AVG %d, %d seeds: alpha %.6f, %.4f%% rms; beta %.6f, %.4f%% rms" \
                  $average $seeds $alpha_mean $alpha_pct $beta_mean $beta_pct]
        lappend results $average $alpha_pct $beta_pct
    }
    return $results
}

if {[info exists argv0] && [file tail $argv0] eq "model_spread.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/model_spread.tcl MODEL_RUN_FOLDER"
        exit 2
    }
    set folder [file normalize [lindex $argv 0]]
    set channel [open [file join $folder spread_levels.txt] w]
    puts $channel 0.0
    close $channel
    foreach {average alpha_pct beta_pct} [model_spread::run $folder] {
        puts "alpha_spread_avg${average}_pct = $alpha_pct"
        puts "beta_spread_avg${average}_pct = $beta_pct"
    }
}
