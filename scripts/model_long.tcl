# Long model records at several corners, outside CI
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

# usage: tclsh scripts/model_long.tcl spectrum|linearity CORNER...
lassign $argv kind
set corners [lrange $argv 1 end]
if {$kind ni {spectrum linearity} || [llength $corners] == 0} {
    puts stderr "usage: tclsh scripts/model_long.tcl spectrum|linearity CORNER..."
    exit 2
}
set figures(spectrum) {spectrum_sndr_db spectrum_sfdr_db spectrum_thd_db spectrum_enob fit_sndr_db
                       committed_alpha committed_beta noise_input_total_uv run_model_s run_bench_s}
set figures(linearity) {inl_max_lsb dnl_max_lsb dnl_min_lsb missing_codes gain_codes_per_v
                        mid_transition_lsb committed_alpha committed_beta run_model_s run_bench_s}

# Configuration: the project's models configuration with the long model benches added
cd $root
set channel [open signoff/donacyc.toml]
set text [read $channel]
close $channel
set cells {["ota", "mdac_cap", "comparator", "bias", "bootstrap_switch"]}
append text "
# Long model records, added for make model-$kind
\[\[bench\]\]
name = \"model_$kind\"
cell = $cells
command = \"tclsh scripts/model.tcl $kind\"
minutes = 60
"
file mkdir build/model
set config build/model/model_$kind.toml
set channel [open $config w]
puts -nonewline $channel $text
close $channel

# One run a corner; a failed corner is reported and the others still run
set results [file join build model $kind.txt]
set summary [open $results w]
puts $summary "# model_$kind, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
set failed {}
foreach corner $corners {
    set out build/signoff/model_${kind}_$corner
    puts "== model_$kind at $corner, started [clock format [clock seconds] -format {%H:%M:%S} -gmt 1]"
    set status [catch {exec signoff sim $config model_$kind --corner $corner --out $out 2>@1} output]
    set log [file join $out spec model_$kind $corner command.log]
    set values {}
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        foreach name $figures($kind) {
            if {[regexp -line "^$name = (\\S+)\$" $text -> value]} {
                lappend values $name $value
            }
        }
        if {$kind eq "linearity" && [file readable [file join $out spec model_$kind $corner linearity.txt]]} {
            file copy -force [file join $out spec model_$kind $corner linearity.txt] [file join build model linearity_$corner.txt]
        }
    }
    if {$status || [llength $values] != 2 * [llength $figures($kind)]} {
        puts $output
        puts "model_$kind at $corner FAILED, see $log"
        puts $summary "$corner FAILED"
        lappend failed $corner
        continue
    }
    puts $summary "$corner $values"
    foreach {name value} $values {
        puts "  $name = $value"
    }
}
close $summary
puts "results in $results"
if {[llength $failed] > 0} {
    puts "FAILED at: $failed"
    exit 1
}
