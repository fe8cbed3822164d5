# Model parameters from block runs
source [file join [file dirname [file normalize [info script]]] spice_run.tcl]

namespace eval model_params {
    # Differential outputs of the OTA gain table, in mV
    variable gain_levels {-800 -700 -600 -500 -400 -300 -200 -100 0 100 200 300 400 500 600 700 800}

    # VCMO further than this from mid-supply in the OTA bench means its false DC state (mV)
    variable vcmo_limit_mv 50.0

    # Block runs: name, deck
    variable runs {
        sampling_gain benches/sampling_gain.sp
        ota           benches/model_ota.sp
        mdac          benches/model_mdac.sp
        comparator    benches/model_comparator.sp
        noise         benches/model_noise.sp
    }
}

# Name of a gain-table entry
proc model_params::gain_name {millivolts} {
    if {$millivolts == 0} {
        return ota_gain_db_0
    }
    if {$millivolts < 0} {
        return ota_gain_db_n[expr {-$millivolts}]
    }
    return ota_gain_db_p$millivolts
}

# Every parameter of the file, in its order
proc model_params::names {} {
    variable gain_levels
    set names {g_in offset_in_mv g_cal offset_cal_mv cap_ratio flip_feedback hold_feedback
               ch_ff cs_ff cf_ff temperature_c offset_high_mv offset_low_mv
               ota_noise_hold_uv ota_noise_flip_uv}
    foreach level $gain_levels {
        lappend names [model_params::gain_name $level]
    }
    return $names
}

# Read a noise listing ("print all" of ngspice's integrated noise): returns {total sources}, with
# sources a list of device, source name and rms volts. Device totals of OSDI models are not sums
# of their sources, so only the sources are kept: a name is a source when another name followed
# by "_" begins it, and the longest such name is its device.
proc model_params::noise_listing {path} {
    if {![file readable $path]} {
        error "no noise listing at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set entries {}
    set total ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S.*?) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "$path: unreadable line '$line'"
        }
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match onoise_total_* $name]} {
            lappend entries [string range $name 13 end] $value
        }
    }
    if {$total eq ""} {
        error "$path: no onoise_total"
    }
    if {[llength $entries] == 0} {
        error "$path: no noise source is listed"
    }

    # Devices are the names that begin another name, up to an underscore
    set known [dict create]
    foreach {name value} $entries {
        dict set known $name 1
    }
    set devices [dict create]
    foreach name [dict keys $known] {
        foreach prefix [model_params::prefixes $name] {
            if {[dict exists $known $prefix]} {
                dict set devices $prefix 1
            }
        }
    }
    set sources {}
    set sum 0.0
    foreach {name value} $entries {
        if {[dict exists $devices $name]} continue
        set device $name
        foreach prefix [model_params::prefixes $name] {
            if {[dict exists $devices $prefix]} {
                set device $prefix
                break
            }
        }
        lappend sources [list $device [string range $name [string length $device] end] $value]
        set sum [expr {$sum + $value * $value}]
    }

    # The sources must add up to the total
    if {abs(sqrt($sum) - $total) > 1e-3 * $total} {
        error "$path: the sources add up to [expr {sqrt($sum)}] V against a total of $total V"
    }
    return [list $total $sources]
}

# Split the noise of one phase by the instance path under copy, from a listing integrated from a
# low frequency and one integrated from 1 MHz with the same sources. Current noise into nodes
# (gate, junction and other shot noise) comes from the second, everything else from the first.
# Returns a dict of rms volts: ota, ota_flicker, ota_shot, rppd (the thermal noise of the OTA's and
# the bias generator's poly resistors), rest and total.
proc model_params::noise_split {low_path high_path copy} {
    lassign [model_params::noise_listing $low_path] total low
    lassign [model_params::noise_listing $high_path] - high
    if {[llength $low] != [llength $high]} {
        error "$low_path and $high_path list different sources"
    }
    set parts [dict create ota 0.0 ota_flicker 0.0 ota_shot 0.0 rppd 0.0 rest 0.0]
    foreach entry $low other $high {
        lassign $entry device source value
        if {[lrange $other 0 1] ne [list $device $source]} {
            error "$low_path and $high_path list different sources: '$device$source' against '[join [lrange $other 0 1] {}]'"
        }
        set shot [regexp -nocase {_(igs|igd|ibs|ibd|igig)$|shot} $source]
        if {$shot} {
            set value [lindex $other 2]
        }
        set power [expr {$value * $value}]
        set instance [regsub {^[a-z]\.} $device ""]
        if {[string match "$copy.xo.*" $instance]} {
            dict set parts ota [expr {[dict get $parts ota] + $power}]
            if {[regexp -nocase {flicker|1/f|1overf} $source]} {
                dict set parts ota_flicker [expr {[dict get $parts ota_flicker] + $power}]
            }
            if {$shot} {
                dict set parts ota_shot [expr {[dict get $parts ota_shot] + $power}]
            }
        } else {
            dict set parts rest [expr {[dict get $parts rest] + $power}]
        }
        if {([string match "$copy.xo.*" $instance] || [string match "$copy.xb.*" $instance])
            && [regexp {\.nr1$} $device] && [regexp -nocase {thermal} $source]} {
            dict set parts rppd [expr {[dict get $parts rppd] + $power}]
        }
    }
    dict for {part power} $parts {
        dict set parts $part [expr {sqrt($power)}]
    }
    dict set parts total $total
    return $parts
}

# Leading pieces of a name that end before an underscore, longest first
proc model_params::prefixes {name} {
    set result {}
    set index [string length $name]
    while {[set index [string last _ $name [expr {$index - 1}]]] > 0} {
        lappend result [string range $name 0 [expr {$index - 1}]]
    }
    return $result
}

# Run every block run at the command bench's corner. Returns a dict of the model's parameters;
# figures that explain them go to the dict under figures, run times under seconds.
proc model_params::collect {} {
    variable runs
    variable gain_levels
    variable vcmo_limit_mv
    set folder [spice_run::setting SIGNOFF_DIR]
    set params [dict create]
    set seconds [dict create]
    set figures [dict create]

    # Remove listings of an earlier run, which a failed run could leave in place
    foreach phase {hold flip} {
        file delete -force [file join $folder noise_$phase.txt] [file join $folder noise_${phase}_1mhz.txt]
    }

    # Run each deck. An operating point that only ngspice's transient fallback found can leave a
    # bias generator or a latch in a false state, so such a run is refused.
    foreach {name deck} $runs {
        puts "block run $name ($deck)"
        set run($name) [spice_run::run $deck $name]
        dict set seconds $name $spice_run::seconds($name)
        puts [format "  %.1f s" $spice_run::seconds($name)]
        set channel [open [file join $folder $name.log]]
        set log [read $channel]
        close $channel
        if {[string match "*Transient op started*" $log]} {
            error "$name: the operating point came from the transient fallback, see $name.log"
        }
    }

    # First hold of each path
    foreach figure {g_in offset_in_mv g_cal offset_cal_mv} {
        dict set params $figure [spice_run::figure $run(sampling_gain) $figure]
    }

    # Capacitors and feedback factors
    foreach figure {cap_ratio flip_feedback hold_feedback ch_ff cs_ff cf_ff} {
        dict set params $figure [spice_run::figure $run(mdac) $figure]
    }

    # OTA gain table, refused in the bench's false state
    set vcmo_error [spice_run::figure $run(ota) vcmo_error_mv]
    if {abs($vcmo_error) > $vcmo_limit_mv} {
        error "the OTA bench settled with VCMO $vcmo_error mV from mid-supply"
    }
    foreach level $gain_levels {
        set figure [model_params::gain_name $level]
        dict set params $figure [spice_run::figure $run(ota) $figure]
    }
    dict set figures ota_offset_uv [spice_run::figure $run(ota) ota_offset_uv]

    # Comparator offsets from the trip points of the sub-ADC
    foreach figure {offset_high_mv offset_low_mv} {
        dict set params $figure [spice_run::figure $run(comparator) $figure]
    }
    foreach figure {trip_high_mv trip_low_mv} {
        dict set figures $figure [spice_run::figure $run(comparator) $figure]
    }

    # OTA noise on the sampling capacitors of each phase; its poly resistors must make noise
    foreach phase {hold flip} copy {xh xf} {
        set low [file join $folder noise_$phase.txt]
        set high [file join $folder noise_${phase}_1mhz.txt]
        set split [model_params::noise_split $low $high $copy]
        foreach path [list $low $high] figure [list noise_${phase}_uv noise_${phase}_1mhz_uv] {
            set listed [expr {1e6 * [lindex [model_params::noise_listing $path] 0]}]
            if {abs($listed - [spice_run::figure $run(noise) $figure]) > 1e-3 * $listed} {
                error "[file tail $path] disagrees with $figure"
            }
        }
        if {[dict get $split rppd] <= 0.0} {
            error "the poly resistors of the OTA and the bias generator make no noise in $phase"
        }
        dict set params ota_noise_${phase}_uv [expr {1e6 * [dict get $split ota]}]
        dict set figures noise_${phase}_uv [expr {1e6 * hypot([dict get $split ota], [dict get $split rest])}]
        dict set figures noise_${phase}_from_1khz_uv [spice_run::figure $run(noise) noise_${phase}_uv]
        dict set figures ota_flicker_${phase}_uv [expr {1e6 * [dict get $split ota_flicker]}]
        dict set figures ota_shot_${phase}_uv [expr {1e6 * [dict get $split ota_shot]}]
        dict set figures rppd_noise_${phase}_uv [expr {1e6 * [dict get $split rppd]}]
    }

    dict set params temperature_c [spice_run::setting SIGNOFF_TEMP]
    return [dict create params $params figures $figures seconds $seconds]
}

# Write the parameter file, with the noise setting and its seed
proc model_params::write {path params noise seed} {
    if {$noise ni {0 1}} {
        error "noise must be 0 or 1, not '$noise'"
    }
    if {![string is integer -strict $seed]} {
        error "the noise seed must be an integer, not '$seed'"
    }
    set corner [spice_run::setting SIGNOFF_CORNER]
    set channel [open $path w]
    puts $channel "# Donacyc model parameters at $corner"
    foreach name [model_params::names] {
        if {![dict exists $params $name]} {
            close $channel
            error "parameter $name has no value"
        }
        set value [dict get $params $name]
        if {![spice_run::is_number $value]} {
            close $channel
            error "parameter $name is '$value', not a number"
        }
        puts $channel "$name $value"
    }
    puts $channel "noise $noise"
    puts $channel "noise_seed $seed"
    close $channel
}

# Run as a script: block runs at the corner, the file in SIGNOFF_DIR, the figures printed
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        set result [model_params::collect]
        set path [file join [spice_run::setting SIGNOFF_DIR] model_params.txt]
        model_params::write $path [dict get $result params] 1 1
        puts "parameters in $path"
        dict for {name value} [dict get $result params] {
            puts "model_$name = $value"
        }
        dict for {name value} [dict get $result figures] {
            puts "block_$name = $value"
        }
    } message]} {
        puts stderr "model parameters failed: $message"
        exit 1
    }
}
