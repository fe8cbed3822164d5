# Dump of the logic renamed to the routed netlist's pins

namespace eval flow_vcd {}

# Statements of a dump's header, each a list of words up to its $end, and the channel left at
# the first value change
proc flow_vcd::read_header {channel source} {
    set header ""
    while {[gets $channel line] >= 0} {
        append header $line \n
        if {[string match {*$enddefinitions*} $line]} {
            set words [regexp -all -inline {\S+} $header]
            set statements {}
            for {set index 0} {$index < [llength $words]} {incr index} {
                set end [lsearch -exact -start $index $words {$end}]
                if {$end < 0} {
                    error "$source: [lindex $words $index] has no \$end"
                }
                lappend statements [lrange $words $index $end]
                set index $end
            }
            return $statements
        }
    }
    error "$source has no end of definitions"
}

# Bit numbers of a variable, most significant first, from its range ({} for a scalar)
proc flow_vcd::bit_numbers {width range} {
    if {$range eq ""} {
        if {$width != 1} {
            error "a $width-bit variable without a range"
        }
        return {{}}
    }
    if {[regexp {^\[(-?\d+)\]$} $range -> only]} {
        set first $only
        set last $only
    } elseif {![regexp {^\[(-?\d+):(-?\d+)\]$} $range -> first last]} {
        error "unreadable range '$range'"
    }
    if {abs($last - $first) + 1 != $width} {
        error "range $range does not hold $width bits"
    }
    set step [expr {$last >= $first ? 1 : -1}]
    set numbers {}
    for {set bit $first} {$bit != $last + $step} {incr bit $step} {
        lappend numbers $bit
    }
    return $numbers
}

# Short identifiers for the new variables
proc flow_vcd::identifier {number} {
    set text ""
    while {1} {
        append text [format %c [expr {33 + $number % 94}]]
        set number [expr {$number / 94}]
        if {$number == 0} {
            return $text
        }
    }
}

# Each bit of a vector value, padded to the width as the format asks
proc flow_vcd::vector_bits {value width} {
    set value [string tolower $value]
    if {![regexp {^[01xz]+$} $value]} {
        error "unreadable vector value 'b$value'"
    }
    set length [string length $value]
    if {$length > $width} {
        error "vector value 'b$value' is wider than $width bits"
    }
    set fill [expr {[string index $value 0] in {x z} ? [string index $value 0] : "0"}]
    return [split [string repeat $fill [expr {$width - $length}]]$value ""]
}

# Write the variables below the scope, each bit under the name of the pin that drives the net of
# the same name in the flat netlist (names: {flat net name, with dots between scopes, -> pin}).
# Returns the number of bits renamed and of bits that name no net.
proc flow_vcd::rename {source target scope names} {
    set input [open $source]
    if {[catch {read_header $input $source} statements]} {
        close $input
        error $statements
    }
    set wanted [split [string trim $scope /] /]
    set path {}
    set found 0
    set kept {}
    set variables {}
    set bits {}
    set pins {}
    set missed 0
    set count 0
    foreach statement $statements {
        switch -- [lindex $statement 0] {
            {$scope} {
                lappend path [lindex $statement 2]
                if {$path eq $wanted} {
                    set found 1
                }
            }
            {$upscope} {
                if {[llength $path] == 0} {
                    close $input
                    error "$source: \$upscope outside every scope"
                }
                set path [lrange $path 0 end-1]
            }
            {$var} {
                if {[llength $statement] < 6 || [llength $statement] > 7} {
                    close $input
                    error "$source: unreadable '$statement'"
                }
                lassign $statement -> type width id reference range
                if {$range eq {$end}} {
                    set range ""
                }
                if {[lrange $path 0 [llength $wanted]-1] ne $wanted} continue
                if {$type ni {wire reg logic}} continue
                set prefix [join [concat [lrange $path [llength $wanted] end] [list $reference]] .]
                if {[catch {bit_numbers $width $range} numbers]} {
                    close $input
                    error "$source: $reference: $numbers"
                }
                set slots {}
                foreach number $numbers {
                    set net [expr {$number eq "" ? $prefix : "$prefix\[$number\]"}]
                    if {![dict exists $names $net]} {
                        incr missed
                        lappend slots ""
                        continue
                    }
                    set pin [dict get $names $net]
                    if {[dict exists $pins $pin]} {
                        lappend slots ""
                        continue
                    }
                    set new [identifier $count]
                    incr count
                    dict set pins $pin $new
                    lappend variables "\$var wire 1 $new $pin \$end"
                    lappend slots $new
                }
                if {[llength [lsearch -all -inline -not $slots ""]] > 0} {
                    dict lappend bits $id {*}$slots
                }
            }
            {$enddefinitions} {}
            default {
                lappend kept [join $statement]
            }
        }
    }
    if {[llength $path] != 0} {
        close $input
        error "$source: [llength $path] scopes left open"
    }
    if {!$found} {
        close $input
        error "$source has no scope $scope"
    }

    # Header with the scope's path and the renamed bits
    set output [open $target w]
    foreach line $kept {
        puts $output $line
    }
    foreach name $wanted {
        puts $output "\$scope module $name \$end"
    }
    foreach line $variables {
        puts $output $line
    }
    foreach name $wanted {
        puts $output "\$upscope \$end"
    }
    puts $output "\$enddefinitions \$end"

    # Value changes of the kept bits, each bit only where it changes
    set last {}
    set number 0
    set comment 0
    while {[gets $input line] >= 0} {
        incr number
        set words [regexp -all -inline {\S+} $line]
        for {set index 0} {$index < [llength $words]} {incr index} {
            set word [lindex $words $index]
            set first [string index $word 0]
            if {$comment || $word eq {$comment}} {
                set comment [expr {$word ne {$end}}]
            } elseif {$first eq "#"} {
                if {![string is wide -strict [string range $word 1 end]]} {
                    close $input
                    close $output
                    error "$source:$number: unreadable time '$word'"
                }
                puts $output $word
            } elseif {$first eq "\$"} {
                if {$word in {{$dumpvars} {$dumpall} {$dumpon} {$dumpoff} {$end}}} {
                    puts $output $word
                }
            } elseif {$first in {b B r R}} {
                incr index
                set id [lindex $words $index]
                if {$id eq ""} {
                    close $input
                    close $output
                    error "$source:$number: '$word' names no variable"
                }
                if {$first in {r R} || ![dict exists $bits $id]} continue
                set slots [dict get $bits $id]
                if {[catch {vector_bits [string range $word 1 end] [llength $slots]} values]} {
                    close $input
                    close $output
                    error "$source:$number: $values"
                }
                foreach slot $slots value $values {
                    if {$slot eq "" || ([dict exists $last $slot] && [dict get $last $slot] eq $value)} continue
                    dict set last $slot $value
                    puts $output $value$slot
                }
            } elseif {[string first $first "01xzXZ"] >= 0 && [string length $word] > 1} {
                set id [string range $word 1 end]
                if {![dict exists $bits $id]} continue
                set slot [lindex [dict get $bits $id] 0]
                set value [string tolower $first]
                if {$slot eq "" || ([dict exists $last $slot] && [dict get $last $slot] eq $value)} continue
                dict set last $slot $value
                puts $output $value$slot
            } else {
                close $input
                close $output
                error "$source:$number: unreadable value change '$word'"
            }
        }
    }
    close $input
    close $output
    return [list $count $missed]
}
