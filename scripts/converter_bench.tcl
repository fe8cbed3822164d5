# Converter bench
set here [file dirname [file normalize [info script]]]
source [file join $here spice_run.tcl]
source [file join $here model_params.tcl]

# Fail the bench on any simulation that does not run through, after printing what ran
proc stop {message} {
    puts "converter bench failed: $message"
    exit 1
}

# Write a deck with the project's own includes in line, since spice_run reads the includes of the
# deck itself and no deeper, and replaces $ROOT only in the text it reads. The standard cells and
# the leaf cells keep their include lines for spice_run.
proc flatten {deck target} {
    set channel [open $target w]
    puts -nonewline $channel [join [inline $deck] \n]
    close $channel
}

proc inline {path} {
    set folder [file dirname [file normalize $path]]
    set out {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> included]
            && $included ne "sg13g2_stdcell.spice" && ![regexp {(^|/)build/netlist/} $included]} {
            lappend out "* $line" {*}[inline [file join $folder $included]]
        } else {
            lappend out $line
        }
    }
    return $out
}

proc read_file {path} {
    if {![file readable $path]} {
        error "no file at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "converter_bench.tcl"} {
    set folder [spice_run::setting SIGNOFF_DIR]
    puts "converter bench at [spice_run::setting SIGNOFF_CORNER]"

    # Run the model's block runs and write its parameters, without noise
    if {[catch {
        set result [model_params::collect]
        model_params::write [file join $folder model_params.txt] [dict get $result params] 0 1
    } message]} {
        stop "block runs: $message"
    }

    # Run the whole converter on transistors
    puts "whole converter on transistors"
    file delete -force [file join $folder logic.log]
    if {[catch {
        set deck [file join $folder converter_deck.sp]
        flatten [file join $here .. benches converter.sp] $deck
        spice_run::run $deck run
    } message]} {
        stop "transistor run: $message"
    }
    puts [format "  %.1f s" $spice_run::seconds(run)]

    # Measure both, the model beside the transistors last
    if {[catch {exec tclsh [file join $here converter.tcl] dc_transfer alpha=alpha_ wake cost agreement 2>@1} output]} {
        puts $output
        exit 1
    }
    puts $output
}
