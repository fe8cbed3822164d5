# Tests of the model's block runs on stand-in cells with known answers
package require tcltest
namespace import tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_params.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_decks_test_[pid]]

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# A run folder as signoff leaves it, with the kit's models at tt, its OSDI devices in the
# .spiceinit and the stand-in cells as the netlist. settings are .param lines of the header.
proc scratch_run {settings} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set base [file join $::scratch [clock clicks]]
    set folder [file join $base spec bench tt]
    file mkdir $folder [file join $base spice]
    set channel [open [file join $base spice .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    foreach library [lsort [glob -nocomplain [file join $models osdi *.osdi]]] {
        puts $channel "osdi $library"
    }
    close $channel
    set channel [open [file join $folder header.spice] w]
    puts $channel "* tt, stand-in cells"
    foreach {file section} {cornerMOSlv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        puts $channel ".lib [file join $models models $file] $section"
    }
    puts $channel ".option reltol=1e-4 method=gear\n.temp 27\n.param vdd=1.2"
    puts $channel ".param $settings"
    close $channel
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $::cases model_fake_cells.spice]
    return $folder
}

# Trip points by bisection: both comparators of the sub-ADC 7.1 mV above their thresholds
test comparator-offset {each comparator's offset with its sign} -body {
    scratch_run "fake_offset=7.1m fake_vcmo=0"
    set figures [spice_run::run benches/model_comparator.sp comparator]
    list [near [spice_run::figure $figures offset_high_mv] 7.1 0.25] [near [spice_run::figure $figures offset_low_mv] 7.1 0.25] \
        [near [spice_run::figure $figures trip_high_mv] 132.1 0.25] [near [spice_run::figure $figures trip_low_mv] -117.9 0.25]
} -result {1 1 1 1}

# A +Vref/4 comparator that trips near -Vref/4 is found over the whole range
test comparator-far {thresholds 250 mV low are measured as such} -body {
    scratch_run "fake_offset=-250.3m fake_vcmo=0"
    set figures [spice_run::run benches/model_comparator.sp comparator]
    list [near [spice_run::figure $figures trip_high_mv] -125.3 0.25] [near [spice_run::figure $figures offset_high_mv] -250.3 0.25] \
        [near [spice_run::figure $figures offset_low_mv] -250.3 0.25]
} -result {1 1 1}

# OTA with vod = 2 tanh(500 vid): A(V) = 1000 (V/2) / atanh(V/2), atanh(x) = ln((1 + x) / (1 - x)) / 2
test ota-gain {large-signal gain at zero and at both ends, and VCMO} -body {
    scratch_run "fake_offset=0 fake_vcmo=0.1"
    set figures [spice_run::run benches/model_ota.sp ota]
    set expected_500 [expr {20 * log10(1000 * 0.25 / (0.5 * log(1.25 / 0.75)))}]
    set expected_800 [expr {20 * log10(1000 * 0.4 / (0.5 * log(1.4 / 0.6)))}]
    list [near [spice_run::figure $figures ota_gain_db_0] 60.0 0.01] \
        [near [spice_run::figure $figures ota_gain_db_p500] $expected_500 0.01] \
        [near [spice_run::figure $figures ota_gain_db_n800] $expected_800 0.01] \
        [near [spice_run::figure $figures ota_offset_uv] 0 0.01] \
        [near [spice_run::figure $figures vcmo_error_mv] 100 0.01]
} -result {1 1 1 1 1}

# Capacitors: Cs 600 fF and Cf 500 fF, so Cs/Cf = 1.2 in the circuit
test mdac-capacitors {capacitor values and their ratio in the circuit} -body {
    scratch_run "fake_offset=0 fake_vcmo=0"
    set figures [spice_run::run benches/model_mdac.sp mdac]
    set flip [spice_run::figure $figures flip_feedback]
    list [near [spice_run::figure $figures cs_ff] 600 0.5] [near [spice_run::figure $figures cf_ff] 500 0.5] \
        [near [spice_run::figure $figures cap_ratio] 1.2 0.002] [expr {$flip > 0.40 && $flip < 500.0 / 1200}]
} -result {1 1 1 1}

# Noise listings of ngspice: the stand-in OTA's output resistors are its only noise, and it has no
# poly resistors, which the parameters would refuse
test noise-listing {the listing of each phase adds up, with the OTA's share and no rppd} -body {
    set folder [scratch_run "fake_offset=0 fake_vcmo=0"]
    set figures [spice_run::run benches/model_noise.sp noise]
    set hold [model_params::noise_split [file join $folder noise_hold.txt] [file join $folder noise_hold_1mhz.txt] xh]
    set flip [model_params::noise_split [file join $folder noise_flip.txt] [file join $folder noise_flip_1mhz.txt] xf]
    list [near [dict get $hold total] [expr {1e-6 * [spice_run::figure $figures noise_hold_uv]}] 1e-9] \
        [near [dict get $flip total] [expr {1e-6 * [spice_run::figure $figures noise_flip_uv]}] 1e-9] \
        [expr {[dict get $hold ota] > 0.0 && [dict get $flip ota] > 0.0}] [dict get $hold rppd] [dict get $flip rppd]
} -result {1 1 1 0.0 0.0}

file delete -force $scratch
cleanupTests
