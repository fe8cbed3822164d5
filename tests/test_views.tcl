# Symbol view tests
package require tcltest
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
configure -tmpdir [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] donacyc_views_[pid]]
file mkdir [temporaryDirectory]

# Read one SPICE card that starts with the given word, continuation lines joined
proc read_card {path first} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set words {}
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {$inside} {
            if {[lindex $fields 0] ne "+"} break
            lappend words {*}[lrange $fields 1 end]
        } elseif {[string equal -nocase [lrange $fields 0 [expr {[llength $first] - 1}]] $first]} {
            set words [lrange $fields [llength $first] end]
            set inside 1
        }
    }
    if {!$inside} {
        error "$path: no card '$first'"
    }
    return $words
}

# Pins of the macro, in the order of its .subckt card
proc subckt_pins {path} {
    set pins [read_card $path {.subckt donacyc}]
    if {[llength $pins] == 0} {
        error "$path: the donacyc subcircuit has no pins"
    }
    foreach pin $pins {
        if {[string first = $pin] >= 0} {
            error "$path: parameter '$pin' on the donacyc card"
        }
    }
    return $pins
}

# Check the instance's nets against the pins: each pin P must sit on net n_p, then the cell name
proc check_instance {netlist pins} {
    set words [read_card $netlist xmacro]
    set cell [lindex $words end]
    set nets [lrange $words 0 end-1]
    if {$cell ne "donacyc"} {
        error "the instance names cell '$cell', not donacyc"
    }
    if {[llength $nets] != [llength $pins]} {
        error "the instance has [llength $nets] nets against [llength $pins] pins"
    }
    foreach net $nets pin $pins {
        if {$net ne "n_[string tolower $pin]"} {
            error "pin $pin is on net $net"
        }
    }
    return [llength $nets]
}

# Netlist the check schematic from the repository root; returns the netlist's path
proc netlist_check_schematic {} {
    global root cases
    file mkdir [file join $::env(HOME) .xschem]
    set folder [file join [temporaryDirectory] netlist]
    file mkdir $folder
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    set here [pwd]
    cd $root
    set failed [catch {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
            -o $folder -N views_donacyc.spice [file join $cases views_donacyc.sch] 2>@1
    } output]
    cd $here
    if {$failed} {
        error "xschem failed: $output"
    }
    return [file join $folder views_donacyc.spice]
}

# Write a copy of a netlist with one edit applied to the instance card
proc edited_netlist {source name edit} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set path [file join [temporaryDirectory] netlist $name]
    set channel [open $path w]
    puts -nonewline $channel [{*}$edit $text]
    close $channel
    return $path
}

proc swap_first_pins {text} {
    regsub {(?n)^(xmacro) (\S+) (\S+)} $text {\1 \3 \2}
}

proc cut_last_line {text} {
    regsub {(?n)^\+ .*donacyc$} $text {}
}

proc drop_instance {text} {
    regsub -all {(?n)^(xmacro|\+ ).*$} $text {}
}

puts "views: reading the pins of spice/donacyc.spice"
set pins [subckt_pins [file join $root spice donacyc.spice]]
puts "views: [llength $pins] pins"
puts "views: netlisting [file join tests cases views_donacyc.sch]"
set netlist ""
if {[catch {netlist_check_schematic} message]} {
    puts "views: $message"
} else {
    set netlist $message
}

test symbol-pins {the symbol netlists to the subcircuit's pins, in order} -body {
    check_instance $netlist $pins
} -result [llength $pins]

test symbol-swapped {a netlist with two pins swapped fails} -body {
    check_instance [edited_netlist $netlist swapped.spice swap_first_pins] $pins
} -returnCodes error -result {pin AVDD is on net n_avss}

test symbol-truncated {a netlist cut short fails} -body {
    check_instance [edited_netlist $netlist truncated.spice cut_last_line] $pins
} -returnCodes error -match glob -result {the instance names cell *}

test symbol-no-instance {a netlist without the instance fails} -body {
    check_instance [edited_netlist $netlist empty.spice drop_instance] $pins
} -returnCodes error -match glob -result {*no card 'xmacro'}

test symbol-missing {a missing netlist fails} -body {
    check_instance [file join [temporaryDirectory] netlist no_such.spice] $pins
} -returnCodes error -match glob -result {no netlist at *}

test subckt-missing {a file without the subcircuit fails} -body {
    subckt_pins [file join $cases views_donacyc.sch]
} -returnCodes error -match glob -result {*no card '.subckt donacyc'}

cleanupTests
file delete -force [temporaryDirectory]
