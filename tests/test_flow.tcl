# Flow script tests
package require tcltest
namespace import tcltest::*

# Keep scratch files out of the work tree
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] donacyc_tests_[pid]]
file mkdir [temporaryDirectory]

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set argv0 test
source [file join $root scripts flow.tcl]
source [file join $root scripts flow_vcd.tcl]

proc scratch {name text} {
    return [makeFile $text [format "%s_%d_%d" $name [pid] [clock clicks]]]
}

proc case {name} {
    return [file join $::cases $name]
}

# Worst slack
test slack-read {both sides are read as printed, with their sign} -body {
    list [flow::worst_slack [case flow_slow.rpt] max] [flow::worst_slack [case flow_slow.rpt] min] \
        [flow::worst_slack [case flow_fast.rpt] max] [flow::worst_slack [case flow_fast.rpt] min]
} -result {63.0389 0.3105 65.1973 -0.0996}

test slack-worse-setup {the smaller setup slack wins in either order} -body {
    set slow [flow::worst_slack [case flow_slow.rpt] max]
    set fast [flow::worst_slack [case flow_fast.rpt] max]
    list [flow::worse $slow $fast] [flow::worse $fast $slow]
} -result {63.0389 63.0389}

test slack-worse-hold {a negative hold slack wins in either order} -body {
    set slow [flow::worst_slack [case flow_slow.rpt] min]
    set fast [flow::worst_slack [case flow_fast.rpt] min]
    list [flow::worse $slow $fast] [flow::worse $fast $slow]
} -result {-0.0996 -0.0996}

test slack-no-number {a slack that is no number fails} -body {
    catch {flow::worst_slack [case flow_garbled.rpt] max}
} -result 1

test slack-twice {two slacks of one side fail} -body {
    catch {flow::worst_slack [case flow_garbled.rpt] min}
} -result 1

test slack-missing-line {a report without the line fails} -body {
    catch {flow::worst_slack [case flow_power.rpt] max}
} -result 1

test slack-missing-file {a missing report fails} -body {
    catch {flow::worst_slack /nonexistent/slow.rpt max}
} -result 1

test slack-worse-garbled {a slack that is no number is never the worse, in either order} -body {
    list [catch {flow::worse 0.3 INF}] [catch {flow::worse NaN 0.3}]
} -result {1 1}

# Routing and DRC
test router-count {the router's count is read from its record} -body {
    flow::router_violations [case flow_route.json]
} -result 3

test router-missing-key {a record without the count fails} -body {
    catch {flow::router_violations [scratch route "{\"detailedroute__route__wirelength\": 10}"]}
} -result 1

test router-garbled {a record that is no JSON fails} -body {
    catch {flow::router_violations [scratch route "detailedroute__route__drc_errors 3"]}
} -result 1

test router-missing-file {a missing record fails} -body {
    catch {flow::router_violations /nonexistent/5_2_route.json}
} -result 1

test antenna-count {net violations are counted, not pin violations} -body {
    list [flow::antenna_violations [case flow_slow.rpt]] [flow::antenna_violations [case flow_fast.rpt]]
} -result {2 0}

test antenna-garbled {a count that is no number fails} -body {
    catch {flow::antenna_violations [case flow_garbled.rpt]}
} -result 1

test antenna-missing {a report without the check fails} -body {
    catch {flow::antenna_violations [case flow_power.rpt]}
} -result 1

test drc-split {block rules and chip density rules are counted apart} -body {
    flow::drc_counts [case flow_drc.lyrdb]
} -result {2 2 {M1.b M1.j/k M1Fil.h/k}}

test drc-truncated {a report cut short fails} -body {
    set text [flow::read_report [case flow_drc.lyrdb]]
    catch {flow::drc_counts [scratch drc [string range $text 0 1200]]}
} -result 1

test drc-unlisted-rule {a result of a rule that the report does not list fails} -body {
    set text [string map {'M1.b' 'M9.z'} [flow::read_report [case flow_drc.lyrdb]]]
    catch {flow::drc_counts [scratch drc $text]}
} -result 1

test drc-missing {a missing report fails} -body {
    catch {flow::drc_counts /nonexistent/6_drc.lyrdb}
} -result 1

# Power
test power-total {the total column of the Total row, in W} -body {
    flow::total_power [case flow_power.rpt]
} -result 4.356848e-04

test power-annotation {annotated and missed pins} -body {
    flow::annotation [case flow_power.rpt]
} -result {384 22168}

test power-none-annotated {a dump that annotated nothing fails} -body {
    set text [string map {"vcd           384" "vcd           0"} [flow::read_report [case flow_power.rpt]]]
    catch {flow::annotation [scratch power $text]}
} -result 1

test power-missing {a report without the Total row fails} -body {
    catch {flow::total_power [case flow_slow.rpt]}
} -result 1

test power-garbled {a total that is no number fails} -body {
    set text [string map {4.356848e-04 nan} [flow::read_report [case flow_power.rpt]]]
    catch {flow::total_power [scratch power $text]}
} -result 1

# Pin timing
test pins-read {each line keeps its kind, edge and figures} -body {
    set rows [flow::pin_timing [case flow_pins_slow.rpt]]
    list [dict get $rows RESET_N rise] [dict get $rows RESET_N fall] [dict get $rows CODE\[0\] rise]
} -result {{input 5.1970 -0.1620} {input 2.2450 -0.3590} {output 1.3000 1.5500}}

test pins-merge-outputs {a bus keeps its fastest minimum and slowest maximum in either order} -body {
    set forward [dict create {CODE[0]} {rise {output 1.3 1.4}} {CODE[1]} {rise {output 1.2 1.6}}]
    set backward [dict create {CODE[1]} {rise {output 1.2 1.6}} {CODE[0]} {rise {output 1.3 1.4}}]
    list [dict get [flow::merge_bits $forward] CODE rise] [dict get [flow::merge_bits $backward] CODE rise]
} -result {{output 1.2 1.6} {output 1.2 1.6}}

test pins-merge-inputs {a bus keeps its longest setup and hold in either order} -body {
    set forward [dict create {CAL_AVG[0]} {fall {input 0.1 0.6}} {CAL_AVG[2]} {fall {input 0.4 0.2}}]
    set backward [dict create {CAL_AVG[2]} {fall {input 0.4 0.2}} {CAL_AVG[0]} {fall {input 0.1 0.6}}]
    list [dict get [flow::merge_bits $forward] CAL_AVG fall] [dict get [flow::merge_bits $backward] CAL_AVG fall]
} -result {{input 0.4 0.6} {input 0.4 0.6}}

test pins-table {slow and fast land in their own columns} -body {
    set table [flow::pin_table [flow::pin_timing [case flow_pins_slow.rpt]] [flow::pin_timing [case flow_pins_fast.rpt]]]
    list [regexp -line {^RESET_N  rise  setup\s+5\.197\s+2\.162$} $table] \
        [regexp -line {^PD       fall  hold\s+0\.374\s+0\.218$} $table] \
        [regexp -line {^CODE     rise  clock to output, min\s+1\.266\s+0\.514$} $table] \
        [regexp -line {^CODE     rise  clock to output, max\s+1\.550\s+0\.603$} $table]
} -result {1 1 1 1}

test pins-table-missing-corner {a pin missing at the fast corner fails} -body {
    set fast [scratch pins "pin PD fall setup 1.0780 hold 0.2180\n"]
    catch {flow::pin_table [flow::pin_timing [case flow_pins_slow.rpt]] [flow::pin_timing $fast]}
} -result 1

test pins-garbled {an unreadable pin line fails} -body {
    catch {flow::pin_timing [scratch pins "pin PD fall setup 1.0 hold\n"]}
} -result 1

test pins-no-number {a figure that is no number fails} -body {
    catch {flow::pin_timing [scratch pins "pin PD fall setup 1.0 hold x\n"]}
} -result 1

test pins-empty {a report without pin lines fails} -body {
    catch {flow::pin_timing [case flow_power.rpt]}
} -result 1

# Dump renamed to pins
set names [dict create VALID VALID CLK CLK \
    {u_core.state[1]} {u_core.state[1]$_DFF_PN0_/Q} {u_core.state[0]} {u_core.state[0]$_DFF_PN0_/Q}]

test vcd-rename-counts {bits below the scope are renamed, a bit without a net is counted} -body {
    flow_vcd::rename [case flow_activity.vcd] [scratch renamed ""] tb/dut $names
} -result {4 1}

test vcd-rename-header {each bit becomes a scalar named after its pin} -body {
    set target [scratch renamed ""]
    flow_vcd::rename [case flow_activity.vcd] $target tb/dut $names
    set text [flow::read_report $target]
    list [regexp -line {^\$timescale 1ps \$end$} $text] \
        [regexp -line {^\$var wire 1 ! VALID \$end$} $text] \
        [regexp -line {^\$var wire 1 # u_core\.state\[1\]\$_DFF_PN0_/Q \$end$} $text] \
        [regexp -line {^\$var wire 1 \$ u_core\.state\[0\]\$_DFF_PN0_/Q \$end$} $text] \
        [regexp {busy|clk} $text]
} -result {1 1 1 1 0}

test vcd-rename-values {each bit changes where it changes, most significant first} -body {
    set target [scratch renamed ""]
    flow_vcd::rename [case flow_activity.vcd] $target tb/dut $names
    set text [flow::read_report $target]
    set mark "\$enddefinitions \$end"
    string trim [string range $text [expr {[string first $mark $text] + [string length $mark]}] end]
} -result "\$dumpall\n\$end\n#0\n\$dumpvars\n0\"\n0!\n0#\n0\$\n\$end\n#1000\n1\"\n1#\n#2000\n0\"\n1!\n1\$\n#3000\n1\"\n0#\n0!\n#4000"

test vcd-no-scope {a scope that the dump does not hold fails} -body {
    catch {flow_vcd::rename [case flow_activity.vcd] [scratch renamed ""] tb/other $names}
} -result 1

test vcd-truncated-header {a dump without the end of its definitions fails} -body {
    set text [flow::read_report [case flow_activity.vcd]]
    set source [scratch vcd [string range $text 0 [string first "\$enddefinitions" $text]-1]]
    catch {flow_vcd::rename $source [scratch renamed ""] tb/dut $names}
} -result 1

test vcd-garbled-value {an unreadable value change fails} -body {
    set source [scratch vcd [string map {"b10 #" "q10 #"} [flow::read_report [case flow_activity.vcd]]]]
    catch {flow_vcd::rename $source [scratch renamed ""] tb/dut $names}
} -result 1

test vcd-garbled-time {an unreadable time fails} -body {
    set source [scratch vcd [string map {"#2000" "#20a0"} [flow::read_report [case flow_activity.vcd]]]]
    catch {flow_vcd::rename $source [scratch renamed ""] tb/dut $names}
} -result 1

test vcd-wide-value {a value wider than its variable fails} -body {
    set source [scratch vcd [string map {"b10 #" "b110 #"} [flow::read_report [case flow_activity.vcd]]]]
    catch {flow_vcd::rename $source [scratch renamed ""] tb/dut $names}
} -result 1

test vcd-missing {a missing dump fails} -body {
    catch {flow_vcd::rename /nonexistent/activity.vcd [scratch renamed ""] tb/dut $names}
} -result 1

test vcd-bit-order {ranges give their bits most significant first, in either direction} -body {
    list [flow_vcd::bit_numbers 3 {[2:0]}] [flow_vcd::bit_numbers 3 {[0:2]}] [flow_vcd::bit_numbers 1 {}] \
        [catch {flow_vcd::bit_numbers 4 {[2:0]}}]
} -result {{2 1 0} {0 1 2} {{}} 1}

test vcd-vector-padding {short vectors are padded with 0, or with x or z where they lead} -body {
    list [flow_vcd::vector_bits 1 3] [flow_vcd::vector_bits x1 3] [flow_vcd::vector_bits Z 2]
} -result {{0 0 1} {x x 1} {z z}}

cleanupTests
