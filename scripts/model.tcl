# Donacyc model bench
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here model_params.tcl]
source [file join $here model_measure.tcl]

# Records: the bench's tone, a longer tone for the spectrum, and a slow ramp for the histogram.
# The tones are coherent at 250 kS/s: 1913 cycles in 4096 samples (116.76 kHz) and 7651 in
# 16384 (116.75 kHz), each -1 dBFS of the 0.5 V full scale.
set rate 250e3
set amplitude [expr {0.5 * pow(10.0, -1.0 / 20.0)}]
set records {
    sine      {samples 4096 cycles 1913 average 4}
    spectrum  {samples 16384 cycles 7651 average 4}
    linearity {samples 131072 from -0.52 to 0.52 average 4}
}

set kind [lindex $argv 0]
if {$kind eq ""} {
    set kind sine
}
if {![dict exists $records $kind] || [llength $argv] > 1} {
    puts stderr "usage: tclsh scripts/model.tcl ?sine|spectrum|linearity?"
    exit 2
}
set record [dict get $records $kind]

# Print a figure
proc figure {name value} {
    puts "$name = $value"
}

if {[catch {
    set start [clock milliseconds]
    set folder [spice_run::setting SIGNOFF_DIR]
    puts "model bench at $::env(SIGNOFF_CORNER), $kind record"

    # Block runs and the parameter file, noise on with a fixed seed
    set result [model_params::collect]
    set params [dict get $result params]
    set parameter_file [file join $folder model_params.txt]
    model_params::write $parameter_file $params 1 1

    # Model with the logic
    puts "compiling the model"
    set image [file join $folder donacyc_model_bench.vvp]
    exec make -s -C $root $image 2>@1

    # Calibrate, then record
    set record_file [file join $folder model_record.txt]
    file delete -force $record_file
    set plusargs [list +model_params=$parameter_file +record=$record_file \
                      +cal_avg=[dict get $record average] +samples=[dict get $record samples]]
    if {$kind eq "linearity"} {
        lappend plusargs +stimulus=ramp +from=[dict get $record from] +to=[dict get $record to]
    } else {
        set frequency [expr {$rate * [dict get $record cycles] / [dict get $record samples]}]
        lappend plusargs +stimulus=sine +amplitude=$amplitude +frequency=$frequency
    }
    puts "running the model: [dict get $record samples] conversions"
    set simulation_start [clock milliseconds]
    set log_file [file join $folder model.log]
    if {[catch {exec sh -c "cd '$folder' && vvp -n '$image' $plusargs > '$log_file' 2>&1"} message]} {
        error "the model run failed ($message), see $log_file"
    }
    set simulation_seconds [expr {([clock milliseconds] - $simulation_start) / 1000.0}]

    # Committed set and the record
    set data [model_measure::read_record $record_file]
    lassign [model_measure::committed $data] alpha beta rounds
    set codes [dict get $data codes]
    if {[llength $codes] != [dict get $record samples]} {
        error "[llength $codes] codes recorded, expected [dict get $record samples]"
    }

    # Measure
    switch -- $kind {
        sine {
            set measured [model_measure::sndr [dict get $data times] $codes $frequency]
            set main [list sndr_db [dict get $measured sndr_db] \
                          fit_amplitude_codes [dict get $measured amplitude] \
                          fit_offset_codes [dict get $measured offset] \
                          fit_error_rms_lsb [dict get $measured error_rms]]
        }
        spectrum {
            set measured [model_measure::spectrum $codes]
            set fit [model_measure::sndr [dict get $data times] $codes $frequency]
            set main [list spectrum_sndr_db [dict get $measured sndr_db] \
                          spectrum_sfdr_db [dict get $measured sfdr_db] \
                          spectrum_thd_db [dict get $measured thd_db] \
                          spectrum_enob [dict get $measured enob] \
                          spectrum_signal_bin [dict get $measured signal_bin] \
                          fit_sndr_db [dict get $fit sndr_db]]
        }
        linearity {
            set measured [model_measure::linearity $codes [dict get $record from] [dict get $record to]]
            set main [list inl_max_lsb [dict get $measured inl_max_lsb] \
                          dnl_max_lsb [dict get $measured dnl_max_lsb] \
                          dnl_min_lsb [dict get $measured dnl_min_lsb] \
                          missing_codes [dict get $measured missing_codes] \
                          gain_codes_per_v [dict get $measured gain] \
                          mid_transition_lsb [dict get $measured mid_transition_lsb]]
            set channel [open [file join $folder linearity.txt] w]
            puts $channel "# code, INL of its lower transition and DNL of its width (LSB)"
            set dnl [dict get $measured dnl]
            set code 1
            foreach inl [dict get $measured inl] {
                if {$code <= [llength $dnl]} {
                    puts $channel [format "%d %.4f %.4f" $code $inl [lindex $dnl [expr {$code - 1}]]]
                } else {
                    puts $channel [format "%d %.4f" $code $inl]
                }
                incr code
            }
            close $channel
        }
    }

    # Parameters, block figures, budget and times
    dict for {name value} $params {
        figure model_$name $value
    }
    dict for {name value} [dict get $result figures] {
        figure block_$name $value
    }
    figure committed_alpha $alpha
    figure committed_beta $beta
    figure calibration_rounds $rounds
    dict for {name value} [model_measure::noise_budget $params] {
        figure noise_input_${name}_uv [format %.2f [expr {1e6 * $value}]]
    }
    dict for {name value} [dict get $result seconds] {
        figure run_${name}_s $value
    }
    figure run_model_s $simulation_seconds
    figure run_bench_s [expr {([clock milliseconds] - $start) / 1000.0}]
    foreach {name value} $main {
        figure $name $value
    }
} message]} {
    puts "model bench failed: $message"
    exit 1
}
