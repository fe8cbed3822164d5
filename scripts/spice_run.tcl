# Plain bench decks in a command bench

namespace eval spice_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Wall time of each run by name (s)
    variable seconds
    array set seconds {}
}

# Value of an environment variable that signoff sets, or an error
proc spice_run::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set: run this inside a signoff command bench"
    }
    return $::env($name)
}

# Kit standard cells, in place of the deck's bare include
proc spice_run::stdcells {} {
    set path [file join [spice_run::setting PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file readable $path]} {
        error "no standard-cell netlist at $path"
    }
    return $path
}

# Compose a run deck from a bench deck's text. overrides is a dict of .param names and values;
# each name must be assigned on a .param line of the deck.
proc spice_run::compose {text deck_folder header netlist stdcells {overrides {}}} {
    variable root
    set text [string map [list "\$ROOT" $root] $text]
    set lines [split $text \n]
    if {[llength $lines] < 2 || [string trim [lindex $lines 0]] eq ""} {
        error "the deck has no title line"
    }
    set out [list [lindex $lines 0] ".include $header" ".include $netlist"]
    set used {}
    set dropping 0
    foreach line [lrange $lines 1 end] {
        set trimmed [string trim $line]

        # Continuation of a dropped card
        if {$dropping && [string index $trimmed 0] eq "+"} continue
        set dropping 0

        # Models, temperature and supply come from the header
        if {[regexp -nocase {^\.(lib|temp)(\s|$)} $trimmed]} {
            set dropping 1
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $trimmed -> path]} {
            if {[file tail $path] eq "sg13g2_stdcell.spice" && [file dirname $path] eq "."} {
                lappend out ".include $stdcells"
            } elseif {[regexp {(^|/)build/netlist/[^/]+\.spice$} $path]} {
                # leaf cells come from the netlist of the command bench
            } else {
                lappend out ".include [file normalize [file join $deck_folder $path]]"
            }
            continue
        }
        if {[regexp -nocase {^\.param\s} $trimmed]} {
            set line [spice_run::drop_assignment $line vdd]
            if {[regexp -nocase {^\.param\s*$} [string trim $line]]} {
                set dropping 1
                continue
            }
            dict for {name value} $overrides {
                set pattern "(\\s)[spice_run::quote $name]\\s*=\\s*(\\{\[^\}\]*\\}|\[^\\s\]+)"
                if {[regexp -nocase $pattern $line]} {
                    regsub -nocase $pattern $line "\\1$name=$value" line
                    lappend used [string tolower $name]
                }
            }
        }
        lappend out $line
    }
    dict for {name value} $overrides {
        if {[string tolower $name] ni $used} {
            error "no .param line of the deck assigns '$name'"
        }
    }
    return [join $out \n]
}

# Remove one assignment from a .param line
proc spice_run::drop_assignment {line name} {
    set pattern "\\s+[spice_run::quote $name]\\s*=\\s*(\\{\[^\}\]*\\}|\[^\\s\]+)"
    regsub -all -nocase $pattern $line "" line
    return $line
}

proc spice_run::quote {word} {
    regsub -all {[][{}()*+?.\\^$|]} $word {\\&}
}

# Figures printed as "name = number". A name printed twice with different values is kept as
# {ambiguous VALUE VALUE}, which spice_run::figure refuses.
proc spice_run::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} continue
        if {![spice_run::is_number $value]} continue
        set name [string tolower $name]
        if {[dict exists $figures $name]} {
            set old [dict get $figures $name]
            if {[lindex $old 0] eq "ambiguous" || $old != $value} {
                dict set figures $name [list ambiguous {*}[lrange $old end end] $value]
            }
            continue
        }
        dict set figures $name $value
    }
    return $figures
}

# A finite number as ngspice prints it
proc spice_run::is_number {word} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word
}

# Lines of an ngspice log that void a run
proc spice_run::failure {log} {
    foreach line [split $log \n] {
        if {[regexp {\mError\M|\mERROR\M} $line]
            || [regexp -nocase {aborted|timestep too small} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# Run a bench deck at the command bench's corner. Returns its figures as a dict; the run deck
# and its log are NAME.sp and NAME.log in SIGNOFF_DIR.
proc spice_run::run {deck name {overrides {}}} {
    variable root
    variable seconds
    set folder [spice_run::setting SIGNOFF_DIR]
    set header [spice_run::setting SIGNOFF_HEADER]
    set netlist [spice_run::setting SIGNOFF_NETLIST]
    if {![regexp {^[\w.-]+$} $name]} {
        error "run name '$name' is not a plain word"
    }

    # Read the bench deck
    set path [file normalize [file join $root $deck]]
    if {![file readable $path]} {
        error "no bench deck at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Compose the run deck
    set composed [spice_run::compose $text [file dirname $path] $header $netlist [spice_run::stdcells] $overrides]
    set run_deck [file join $folder $name.sp]
    set channel [open $run_deck w]
    puts $channel $composed
    close $channel

    # The kit's .spiceinit lies in the spice folder three levels above the run folder
    set init [file normalize [file join $folder .. .. .. spice]]
    if {![file readable [file join $init .spiceinit]]} {
        error "no .spiceinit in $init"
    }

    # Run ngspice; its exit status and log decide
    set log_path [file join $folder $name.log]
    set start [clock milliseconds]
    set status [catch {
        exec env SPICE_USERINIT_DIR=$init sh -c "cd '$folder' && ngspice -b '$run_deck' > '$log_path' 2>&1"
    } message]
    set seconds($name) [expr {([clock milliseconds] - $start) / 1000.0}]
    set log ""
    if {[file readable $log_path]} {
        set channel [open $log_path]
        set log [read $channel]
        close $channel
    }
    if {$status} {
        error "$name: ngspice failed ($message), see $log_path"
    }
    set bad [spice_run::failure $log]
    if {$bad ne ""} {
        error "$name: '$bad', see $log_path"
    }
    return [spice_run::figures $log]
}

# A figure of a run, or an error that names the missing figure
proc spice_run::figure {figures name} {
    set name [string tolower $name]
    if {![dict exists $figures $name]} {
        error "no figure '$name' was printed"
    }
    set value [dict get $figures $name]
    if {[lindex $value 0] eq "ambiguous"} {
        error "'$name' was printed with different values: [lrange $value 1 end]"
    }
    return $value
}
