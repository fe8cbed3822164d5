# Datasheet plots
source [file join [file dirname [info script]] measure.tcl]

namespace eval plots {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable terminal {pngcairo noenhanced size 640,400 font "sans,9"}
}

# Read a table of numbers: a list of rows, blank lines and '#' comments skipped. Columns listed
# in integers must hold whole numbers.
proc plots::read_table {path columns {integers {}}} {
    if {![file readable $path]} {
        error "no data file at $path"
    }
    set channel [open $path]
    set rows {}
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $channel
            error "$path:$number: expected $columns columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $channel
                error "$path:$number: not a number '$field'"
            }
        }
        foreach column $integers {
            if {![string is entier -strict [lindex $fields $column]]} {
                close $channel
                error "$path:$number: not a whole number '[lindex $fields $column]'"
            }
        }
        lappend rows $fields
    }
    close $channel
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return $rows
}

# Check that one column rises from row to row
proc plots::check_rising {path rows column} {
    set previous ""
    foreach row $rows {
        set value [lindex $row $column]
        if {$previous ne "" && $value <= $previous} {
            error "$path: column [expr {$column + 1}] does not rise at $value"
        }
        set previous $value
    }
}

# Check that one column holds 10-bit codes
proc plots::check_codes {path rows column} {
    foreach row $rows {
        set code [lindex $row $column]
        if {$code < 0 || $code > 1023} {
            error "$path: code $code is outside 0 to 1023"
        }
    }
}

# DC transfer file: one conversion a row, the differential input (V) and its calibrated code
proc plots::read_transfer {path} {
    set rows [read_table $path 2 {1}]
    check_codes $path $rows 1
    return $rows
}

# INL file: one code a row, codes rising, and its INL (LSB)
proc plots::read_inl {path} {
    set rows [read_table $path 2 {0}]
    check_codes $path $rows 0
    check_rising $path $rows 0
    return $rows
}

# Spectrum file: one FFT bin a row, bins rising from 0 or more, and its power (dBFS)
proc plots::read_spectrum {path} {
    set rows [read_table $path 2 {0}]
    if {[lindex $rows 0 0] < 0} {
        error "$path: negative bin [lindex $rows 0 0]"
    }
    check_rising $path $rows 0
    return $rows
}

# Settling record of the settling bench (wrdata): time, differential output, time, step control
proc plots::read_settling {path} {
    set rows [read_table $path 4]
    check_rising $path $rows 0
    if {[llength $rows] < 20} {
        error "$path: only [llength $rows] points"
    }
    return $rows
}

# Step of a settling record: {step time, initial, final}. The step starts where the control
# crosses its middle, and the final value is the mean of the last 2 ns.
proc plots::settling_step {rows} {
    set controls [lmap row $rows {lindex $row 3}]
    set low [tcl::mathfunc::min {*}$controls]
    set high [tcl::mathfunc::max {*}$controls]
    if {$high - $low < 0.1} {
        error "the step control never switches"
    }
    set middle [expr {($low + $high) / 2.0}]
    set start ""
    for {set i 1} {$i < [llength $rows]} {incr i} {
        lassign [lindex $rows [expr {$i - 1}]] t0 - - c0
        lassign [lindex $rows $i] t1 - - c1
        if {($c0 - $middle) * ($c1 - $middle) <= 0 && $c1 != $c0} {
            set start [expr {$t0 + ($middle - $c0) / ($c1 - $c0) * ($t1 - $t0)}]
            break
        }
    }
    if {$start eq ""} {
        error "no edge in the step control"
    }
    set end [lindex $rows end 0]
    set final [window_mean $rows [expr {$end - 2e-9}] $end]
    set initial [window_mean $rows [expr {$start - 10e-9}] [expr {$start - 1e-9}]]
    if {abs($final - $initial) < 1e-3} {
        error "the output did not step (from $initial to $final)"
    }
    return [list $start $initial $final]
}

proc plots::window_mean {rows from to} {
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row time value
        if {$time >= $from && $time <= $to} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count == 0} {
        error "no points between $from and $to s"
    }
    return [expr {$sum / $count}]
}

# Settling curve: {ns after the step, output (V), error (% of the step)} a point
proc plots::settling_curve {rows} {
    lassign [settling_step $rows] start initial final
    set size [expr {abs($final - $initial)}]
    set curve {}
    foreach row $rows {
        lassign $row time output
        lappend curve [list [expr {($time - $start) * 1e9}] $output \
            [expr {100.0 * abs($output - $final) / $size}]]
    }
    return $curve
}

# Wake events from the logic's log: PD edges and the codes around them (times in ns)
proc plots::wake_events {events} {
    set down ""
    set release ""
    set codes {}
    foreach event $events {
        lassign $event kind time value
        switch -- $kind {
            powerdown {
                if {$down ne ""} {
                    error "a second power-down at $time ns"
                }
                set down $time
            }
            release {
                if {$down eq ""} {
                    error "a release at $time ns without a power-down"
                }
                set release $time
            }
            valid {
                lappend codes [list $time $value]
            }
        }
    }
    if {$down eq ""} {
        error "no power-down in the event log"
    }
    if {$release eq ""} {
        error "power-down was never released"
    }
    set first ""
    foreach code $codes {
        if {[lindex $code 0] > $release} {
            set first [lindex $code 0]
            break
        }
    }
    if {$first eq ""} {
        error "no code after the release"
    }
    # Show 5 us before the power-down and 1 us past the first code after the release
    set from [expr {$down - 5000.0}]
    set to [expr {$first + 1000.0}]
    set shown {}
    foreach code $codes {
        if {[lindex $code 0] >= $from && [lindex $code 0] <= $to} {
            lappend shown $code
        }
    }
    return [dict create down $down release $release from $from to $to codes $shown]
}

# Run label from a folder or file path: bench, corner and run of a signoff run folder
proc plots::run_label {path} {
    variable root
    set path [file normalize $path]
    set parts [file split $path]
    set index [lsearch -exact $parts spec]
    if {$index > 0 && [llength $parts] >= $index + 3} {
        set run [lindex $parts [expr {$index - 1}]]
        set bench [lindex $parts [expr {$index + 1}]]
        set corner [lindex $parts [expr {$index + 2}]]
        return "$bench at $corner, run $run"
    }
    if {[string first $root/ $path] == 0} {
        return "from [string range $path [string length $root/] end]"
    }
    return "from $path"
}

# Whether a signoff run folder simulated a cell extracted
proc plots::extracted {folder cell} {
    set parts [file split [file normalize $folder]]
    set index [lsearch -exact $parts spec]
    if {$index <= 0} {
        return 0
    }
    file isdirectory [file join {*}[lrange $parts 0 [expr {$index - 1}]] cells $cell]
}

# Inline data block for gnuplot
proc plots::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
}

# Delete the old image before reading, so that a failed plot leaves none behind
proc plots::forget {png} {
    file delete -force $png
}

# Run gnuplot on a script that writes one PNG
proc plots::gnuplot {png script} {
    variable terminal
    file mkdir [file dirname $png]
    set partial $png.partial
    set header "set terminal $terminal\nset output '$partial'\n"
    if {[catch {exec gnuplot << "$header$script\nunset output\n" 2>@1} output]} {
        file delete -force $partial
        error "gnuplot failed on [file tail $png]: $output"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        file delete -force $partial
        error "gnuplot wrote no [file tail $png]"
    }
    file rename -force $partial $png
    return $png
}

# Settling of both records of the settling bench
proc plots::settling {folder png} {
    forget $png
    set records {}
    foreach name {settling.txt settling_zero.txt} {
        puts "plots: reading [file join $folder $name]"
        lappend records [settling_curve [read_settling [file join $folder $name]]]
    }
    set title "OTA settling in flip-around\\n[run_label $folder]"
    if {[extracted $folder ota] && [extracted $folder mdac_cap]} {
        append title ", OTA and capacitor pair extracted"
    }
    set script [block one [lindex $records 0]][block zero [lindex $records 1]]
    append script [string map [list @TITLE@ $title] {
set multiplot layout 2,1 title "@TITLE@"
set grid
set xrange [-10:*]
set ylabel "differential output (V)"
set key center right
plot $one using 1:2 with lines title "D = +1 after a held zero", \
     $zero using 1:2 with lines title "D = 0 after a held +Vcal"
set logscale y
set yrange [1e-3:200]
set format y "%g"
set xlabel "time after the p2 edge (ns)"
set ylabel "error (% of the step)"
set key top right
plot $one using 1:($3 > 0 ? $3 : 1e-9) with lines title "D = +1", \
     $zero using 1:($3 > 0 ? $3 : 1e-9) with lines title "D = 0", \
     0.05 with lines dashtype 2 linecolor rgb "black" title "0.05% band"
unset multiplot
}]
    gnuplot $png $script
}

# Power-down and wake of a converter run: PD, the OTA's differential output and the codes
proc plots::wake {folder png} {
    forget $png
    set log [file join $folder logic.log]
    puts "plots: reading $log"
    set wake [wake_events [measure::read_events $log]]
    set path [file join $folder vout.dat]
    puts "plots: reading $path"
    set wave [read_table $path 2]
    set from [dict get $wake from]
    set to [dict get $wake to]

    # Keep the window of the output, in microseconds
    set output {}
    foreach row $wave {
        lassign $row time value
        set ns [expr {$time * 1e9}]
        if {$ns >= $from && $ns <= $to} {
            lappend output [list [expr {$ns * 1e-3}] $value]
        }
    }
    if {[llength $output] < 2} {
        error "$path: no points between $from and $to ns"
    }

    # Draw PD as the logic saw it, from the event log
    set down [expr {[dict get $wake down] * 1e-3}]
    set release [expr {[dict get $wake release] * 1e-3}]
    set pd [list [list [expr {$from * 1e-3}] 0] [list $down 0] [list $down 1] \
        [list $release 1] [list $release 0] [list [expr {$to * 1e-3}] 0]]
    set codes [lmap code [dict get $wake codes] {
        list [expr {[lindex $code 0] * 1e-3}] [lindex $code 1]
    }]
    if {[llength $codes] == 0} {
        set codes [list [list [expr {$from * 1e-3}] NaN]]
    }

    set title "Power-down and wake\\n[run_label $folder]"
    set script [block pd $pd][block output $output][block codes $codes]
    append script [string map [list @TITLE@ $title @FROM@ [expr {$from * 1e-3}] @TO@ [expr {$to * 1e-3}]] {
set multiplot layout 3,1 title "@TITLE@" margins 0.12,0.97,0.1,0.9 spacing 0,0.03
set xrange [@FROM@:@TO@]
set grid
unset key
set format x ""
set yrange [-0.2:1.2]
set ytics ("0" 0, "1" 1)
set ylabel "PD (logic)"
plot $pd using 1:2 with lines linewidth 2
set yrange [*:*]
set ytics auto
set ylabel "OTA output (V)"
set ytics 0.5
plot $output using 1:2 with lines
set format x "%g"
set xlabel "time (us)"
set yrange [0:1100]
set ytics 256
set ylabel "code at VALID"
plot $codes using 1:2 with impulses linewidth 2, \
     $codes using 1:2:(sprintf("%d", $2)) with labels offset 0,0.7
unset multiplot
}]
    gnuplot $png $script
}

# Calibrated DC transfer and INL
proc plots::transfer {transfer_path inl_path png} {
    forget $png
    puts "plots: reading $transfer_path"
    set transfer [read_transfer $transfer_path]
    puts "plots: reading $inl_path"
    set inl [read_inl $inl_path]
    set title "Calibrated DC transfer and INL\\n[run_label $transfer_path]"
    set script [block transfer $transfer][block inl $inl]
    append script [string map [list @TITLE@ $title] {
set multiplot layout 2,1 title "@TITLE@"
set grid
set key top left
set xlabel "differential input (V)"
set ylabel "code"
set xrange [-0.5:0.5]
set yrange [0:1023]
plot $transfer using 1:2 with points pointtype 7 pointsize 0.4 title "converted", \
     512 + 1024 * x with lines dashtype 2 linecolor rgb "black" title "ideal"
set xrange [0:1023]
set yrange [*:*]
set xlabel "code"
set ylabel "INL (LSB)"
unset key
plot $inl using 1:2 with lines
unset multiplot
}]
    gnuplot $png $script
}

# Output spectrum
proc plots::spectrum {path png} {
    forget $png
    puts "plots: reading $path"
    set rows [read_spectrum $path]
    set title "Output spectrum\\n[run_label $path]"
    set script [block spectrum $rows]
    append script [string map [list @TITLE@ $title] {
set title "@TITLE@"
set grid
unset key
set xlabel "FFT bin"
set ylabel "power (dBFS)"
set yrange [*:5]
plot $spectrum using 1:2 with lines
}]
    gnuplot $png $script
}

# Command line: plot name, its run folder or data files, and optionally the image
proc plots::main {arguments} {
    variable root
    set usage "usage: plots.tcl settling FOLDER ?PNG? | wake FOLDER ?PNG? | transfer TRANSFER INL ?PNG? | spectrum SPECTRUM ?PNG?"
    set images [file join $root doc img]
    lassign $arguments plot first second third
    switch -- $plot {
        settling - wake {
            if {$first eq "" || $third ne ""} {
                error $usage
            }
            set png [expr {$second ne "" ? $second : [file join $images $plot.png]}]
            $plot $first $png
        }
        transfer {
            if {$second eq "" || [llength $arguments] > 4} {
                error $usage
            }
            set png [expr {$third ne "" ? $third : [file join $images dc_transfer.png]}]
            transfer $first $second $png
        }
        spectrum {
            if {$first eq "" || $third ne ""} {
                error $usage
            }
            set png [expr {$second ne "" ? $second : [file join $images spectrum.png]}]
            spectrum $first $png
        }
        default {
            error $usage
        }
    }
    puts "plots: wrote $png"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
