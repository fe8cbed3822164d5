# Donacyc logic through the stock flow
package require json

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable scope_default donacyc_logic_bench_tb/dut/u_logic
    variable rtl {donacyc_pkg donacyc_multiplier donacyc_coefficients donacyc_sequencer donacyc_engine donacyc_logic}
}

# Text of a report, which must exist
proc flow::read_report {path} {
    if {![file readable $path]} {
        error "no report at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A finite decimal number (Tcl's own test takes Inf and NaN)
proc flow::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Worst slack of one side (max or min) from report_worst_slack, in ns
proc flow::worst_slack {path side} {
    set text [read_report $path]
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "$path: expected one 'worst slack $side' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![is_number $value]} {
        error "$path: worst slack $side is no number: '$value'"
    }
    return $value
}

# The smaller of two slacks
proc flow::worse {first second} {
    foreach value [list $first $second] {
        if {![is_number $value]} {
            error "not a slack: '$value'"
        }
    }
    return [expr {min($first, $second)}]
}

# One metric of the flow's JSON record
proc flow::metric {path key} {
    set record [json::json2dict [read_report $path]]
    if {![dict exists $record $key]} {
        error "$path holds no $key"
    }
    return [dict get $record $key]
}

# Violations that the detailed router left
proc flow::router_violations {path} {
    set count [metric $path detailedroute__route__drc_errors]
    if {![string is integer -strict $count] || $count < 0} {
        error "$path: detailedroute__route__drc_errors is no count: '$count'"
    }
    return $count
}

# Nets that break the antenna rule, from check_antennas
proc flow::antenna_violations {path} {
    set found [regexp -all -inline -line {Found (\d+) net violations\.} [read_report $path]]
    if {[llength $found] != 2} {
        error "$path: expected one antenna net count, found [expr {[llength $found] / 2}]"
    }
    return [lindex $found 1]
}

# KLayout results by rule, as {rule {description count}}
proc flow::drc_results {path} {
    set text [read_report $path]
    if {![regexp {<report-database>.*</report-database>} $text]} {
        error "$path is no complete KLayout report"
    }
    set rules {}
    foreach {-> name description} [regexp -all -inline {<category>\s*<name>'?([^<']*)'?</name>\s*<description>'?([^<']*)'?</description>} $text] {
        dict set rules $name [list $description 0]
    }
    foreach {-> name} [regexp -all -inline {<item>.*?<category>'?([^<']*)'?</category>} $text] {
        if {![dict exists $rules $name]} {
            error "$path: result of rule $name, which the report does not list"
        }
        dict set rules $name [list [lindex [dict get $rules $name] 0] [expr {[lindex [dict get $rules $name] 1] + 1}]]
    }
    return $rules
}

# Rules on the density of a whole chip, which the chip's fill settles
proc flow::chip_rule {description} {
    return [regexp {^Global .* density|coverage ratio for any} $description]
}

# Results of the block's own rules and of the chip's, with the rules that failed
proc flow::drc_counts {path} {
    set block 0
    set chip 0
    set failed {}
    dict for {name entry} [drc_results $path] {
        lassign $entry description count
        if {$count == 0} continue
        lappend failed $name
        if {[chip_rule $description]} {
            incr chip $count
        } else {
            incr block $count
        }
    }
    return [list $block $chip $failed]
}

# Total power from report_power, in W
proc flow::total_power {path} {
    set found [regexp -all -inline -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$} [read_report $path]]
    if {[llength $found] != 5} {
        error "$path: expected one Total line of report_power"
    }
    set total [lindex $found 4]
    if {![is_number $total] || $total <= 0} {
        error "$path: total power is no positive number: '$total'"
    }
    return $total
}

# Pins that the dump annotated and pins that it did not
proc flow::annotation {path} {
    set text [read_report $path]
    if {![regexp -line {^vcd\s+(\d+)\s*$} $text -> annotated] || ![regexp -line {^unannotated\s+(\d+)\s*$} $text -> missed]} {
        error "$path: no activity annotation"
    }
    if {$annotated == 0} {
        error "$path: the dump annotated no pin; check the scope"
    }
    return [list $annotated $missed]
}

# Pin timing lines, as {port {edge {kind first second}}}: setup and hold of an input, or the
# shortest and longest clock to output
proc flow::pin_timing {path} {
    set rows {}
    foreach line [split [read_report $path] \n] {
        if {![string match "pin *" $line]} continue
        if {[regexp {^pin (\S+) (rise|fall) setup (\S+) hold (\S+)$} $line -> port edge first second]} {
            set kind input
        } elseif {[regexp {^pin (\S+) (rise) clock_to_output (\S+) (\S+)$} $line -> port edge first second]} {
            set kind output
        } else {
            error "$path: unreadable line '$line'"
        }
        if {![is_number $first] || ![is_number $second]} {
            error "$path: no numbers in '$line'"
        }
        dict set rows $port $edge [list $kind $first $second]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no pin timing"
    }
    return $rows
}

# Bits of a bus under the bus's name, with the worst of each figure
proc flow::merge_bits {rows} {
    set merged {}
    dict for {port edges} $rows {
        regsub {\[\d+\]$} $port {} name
        dict for {edge entry} $edges {
            lassign $entry kind first second
            if {[dict exists $merged $name $edge]} {
                lassign [dict get $merged $name $edge] -> old_first old_second
                set first [expr {$kind eq "input" ? max($first, $old_first) : min($first, $old_first)}]
                set second [expr {max($second, $old_second)}]
            }
            dict set merged $name $edge [list $kind $first $second]
        }
    }
    return $merged
}

# Datasheet table of both corners
proc flow::pin_table {slow fast} {
    set slow [merge_bits $slow]
    set fast [merge_bits $fast]
    set lines [list "Pin timing of the routed logic at the CLK pin, ns, with the 5% derate and the clock uncertainty" ""]
    lappend lines [format "%-8s %-5s %-22s %9s %9s" pin edge figure slow fast]
    foreach name [dict keys $slow] {
        dict for {edge entry} [dict get $slow $name] {
            if {![dict exists $fast $name $edge]} {
                error "pin $name $edge is missing at the fast corner"
            }
            lassign $entry kind slow_first slow_second
            lassign [dict get $fast $name $edge] -> fast_first fast_second
            set labels [expr {$kind eq "input" ? {setup hold} : {{clock to output, min} {clock to output, max}}}]
            lappend lines [format "%-8s %-5s %-22s %9.3f %9.3f" $name $edge [lindex $labels 0] $slow_first $fast_first]
            lappend lines [format "%-8s %-5s %-22s %9.3f %9.3f" $name $edge [lindex $labels 1] $slow_second $fast_second]
        }
    }
    return [join $lines \n]
}

# Processor time of every finished child of this process, in s
proc flow::child_seconds {} {
    set channel [open /proc/self/stat]
    set fields [split [lindex [split [read $channel] )] end]]
    close $channel
    # After the name and a blank, the state comes second; cutime and cstime are the 15th and 16th
    set ticks [expr {[lindex $fields 14] + [lindex $fields 15]}]
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}

# Run a command with its output in a log, and fail with the log's name
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        error "[file tail [lindex $args 0]] failed, see $log"
    }
}

# One openroad session of flow_sta.tcl
proc flow::sta {report settings} {
    variable root
    foreach {name value} $settings {
        set ::env($name) $value
    }
    run $report openroad -no_init -no_splash -exit -threads 2 [file join $root scripts flow_sta.tcl]
}

proc flow::main {arguments} {
    variable root
    variable scope_default
    variable rtl

    set vcd ""
    set scope $scope_default
    set judge_only 0
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -vcd { set arguments [lassign $arguments vcd] }
            -scope { set arguments [lassign $arguments scope] }
            -judge { set judge_only 1 }
            default { error "usage: tclsh scripts/flow.tcl ?-vcd PATH? ?-scope SCOPE? ?-judge?" }
        }
    }
    if {$vcd ne ""} {
        set vcd [file normalize $vcd]
    }
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set work [file join $root build flow]
    set results [file join $work results ihp-sg13g2 donacyc_logic base]
    set reports [file join $work reports ihp-sg13g2 donacyc_logic base]
    set logs [file join $work logs ihp-sg13g2 donacyc_logic base]
    set judged [file join $work judge]
    set start [clock milliseconds]
    set cpu_before [child_seconds]

    # Run the stock flow afresh, and the kit's DRC deck on its GDS
    set make [list make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=2]
    if {!$judge_only} {
        foreach folder {results logs reports objects judge activity} {
            file delete -force [file join $work $folder]
        }
        file mkdir $work
        puts "flow: synthesis to routing, log build/flow/flow.log"
        run [file join $work flow.log] {*}$make
        puts "flow: KLayout DRC, log build/flow/drc.log"
        run [file join $work drc.log] {*}$make drc
    }
    file mkdir $judged

    # Dump the activity from the logic bench around the model unless a dump is given
    if {$vcd eq ""} {
        set activity [file join $work activity]
        file mkdir $activity
        set sources [lmap name $rtl {file join $root rtl $name.sv}]
        lappend sources [file join $root rtl model donacyc_analog_model.sv] [file join $root rtl model donacyc_model.sv]
        lappend sources [file join $root tests logic donacyc_logic_bench_tb.sv] [file join $root tests logic donacyc_logic_vcd.sv]
        puts "flow: activity from the logic bench, log build/flow/activity/testbench.log"
        run [file join $activity iverilog.log] iverilog -g2012 -I [file join $root tests logic] \
            -s donacyc_logic_bench_tb -s donacyc_logic_vcd -o [file join $activity testbench.vvp] {*}$sources
        set vcd [file join $activity donacyc_logic.vcd]
        run [file join $activity testbench.log] vvp -n [file join $activity testbench.vvp] +vcd=$vcd \
            +model_params=[file join $root tests cases logic_bench_params.txt]
    }

    # Time each corner on the routed design with its own extraction, then pin timing and power
    set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set rules [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech librelane openrcx]
    set corners {
        slow sg13g2_stdcell_slow_1p08V_125C max
        fast sg13g2_stdcell_fast_1p32V_m40C min
        typ sg13g2_stdcell_typ_1p20V_25C nom
    }
    set common [list FLOW_ODB [file join $results 6_final.odb] FLOW_SDC [file join $root flow donacyc_logic.sdc]]
    foreach {corner liberty extraction} $corners {
        set settings [concat $common [list FLOW_CORNER $corner FLOW_LIB [file join $lib $liberty.lib] \
            FLOW_RCX [file join $rules ihp-sg13g2.$extraction.magic.rules] FLOW_SPEF [file join $judged $corner.spef]]]
        if {$corner eq "typ"} {
            puts "flow: power at $corner, build/flow/judge/power.rpt"
            sta [file join $judged power.rpt] [concat $settings [list FLOW_STEP power FLOW_VCD $vcd FLOW_SCOPE $scope FLOW_PIN_VCD [file join $judged activity.vcd]]]
            continue
        }
        puts "flow: timing at $corner, build/flow/judge/$corner.rpt"
        sta [file join $judged $corner.rpt] [concat $settings {FLOW_STEP timing}]
        sta [file join $judged pins_$corner.rpt] [concat $settings {FLOW_STEP pins}]
    }

    # Judge
    set router [router_violations [file join $logs 5_2_route.json]]
    set antennas [antenna_violations [file join $judged slow.rpt]]
    lassign [drc_counts [file join $reports 6_drc.lyrdb]] drc chip failed
    set setup [worse [worst_slack [file join $judged slow.rpt] max] [worst_slack [file join $judged fast.rpt] max]]
    set hold [worse [worst_slack [file join $judged slow.rpt] min] [worst_slack [file join $judged fast.rpt] min]]
    set table [pin_table [pin_timing [file join $judged pins_slow.rpt]] [pin_timing [file join $judged pins_fast.rpt]]]
    set channel [open [file join $work pin_timing.txt] w]
    puts $channel $table
    close $channel
    set power [total_power [file join $judged power.rpt]]
    lassign [annotation [file join $judged power.rpt]] annotated missed
    set cells [metric [file join $logs 6_report.json] finish__design__instance__count__stdcell]
    set area [metric [file join $logs 6_report.json] finish__design__instance__area__stdcell]
    set core [metric [file join $logs 6_report.json] finish__design__core__area]

    foreach corner {slow fast} {
        puts [format "flow: %s corner, worst setup slack %.3f ns, worst hold slack %.3f ns" $corner \
            [worst_slack [file join $judged $corner.rpt] max] [worst_slack [file join $judged $corner.rpt] min]]
    }
    puts "flow: $router router violations, $antennas antenna nets, $drc DRC results"
    if {$chip > 0} {
        puts "flow: $chip results of chip density rules left to the chip's fill ([join $failed {, }])"
    }
    puts [format "flow: %d cells, %.0f um2 of cells in %.0f um2 of core" $cells $area $core]
    puts [format "flow: %.1f uW at typ from the activity of %d pins (%d without)" [expr {$power * 1e6}] $annotated $missed]
    puts "flow: pin timing in build/flow/pin_timing.txt"
    puts $table
    puts [format "flow: %.1f min wall, %.1f min CPU" [expr {([clock milliseconds] - $start) / 60000.0}] \
        [expr {([child_seconds] - $cpu_before) / 60.0}]]
    puts "route_violations = [expr {$router + $antennas + $drc}]"
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
}

if {[info exists argv0] && [file tail $argv0] eq "flow.tcl"} {
    if {[catch {flow::main $argv} message]} {
        puts "flow: failed: $message"
        exit 1
    }
}
