# OTA with switched-capacitor CMFB

random seed 1
drc off
cellname create ota
load ota

# Snap to the 5 nm grid
proc g {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x0 y0 x1 y1} {
    box [g [expr {min($x0, $x1)}]]um [g [expr {min($y0, $y1)}]]um [g [expr {max($x0, $x1)}]]um [g [expr {max($y0, $y1)}]]um
    paint $layer
}

proc square {layer x y half} {
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Mirror of a half's net on the other half
set mirror {INP INN OUTP OUTN D1P D1N O1P O1N NCP NCN ZP ZN L2P L2N R2P R2N LAP LAN RAP RAN}
proc other {net} {
    global mirror
    if {[dict exists $mirror $net]} {
        return [dict get $mirror $net]
    }
    foreach {key value} $mirror {
        if {$value eq $net} {
            return $key
        }
    }
    return $net
}

# Stubs wait here until the tracks are known: {row half net x y width}
set stubs {}
set track_pitch 0.7

# Devices of each row, outer to centre on the P half; the N half is drawn mirrored and MBP is
# split into one unit on each side of MT. The tracks above and below each row follow, nearest
# first, with - for an empty slot.
#
# Keep VCTL1 and VCTL2 short and clear of the CMFB clocks, with an empty slot on each side of
# their tracks and risers. 10 fF from CMBB to VCTL2 kicked the output common mode by 20 mV at each
# phase edge, and with the Cs bottom plates shorted (D = 0) that mode takes over 100 ns to recover.
# Each entry: name model w l nf {drain gate source} orientation, where u sends drains up and
# sources down, d the reverse, and a sends every terminal up (dummies).
set rows {
    switches {
        side {
            {MPOP sg13_lv_nmos 0.5 0.13 1 {O1P PD AVSS} u}
            {SB4P sg13_lv_nmos 1 0.13 1 {RAP CMB VCTL1} d}
            {SB3P sg13_lv_nmos 1 0.13 1 {LAP CMB O1P} u}
            {SA3P sg13_lv_nmos 1 0.13 1 {LAP CMA RAP} u}
            {SB2P sg13_lv_nmos 1 0.13 1 {R2P CMB VCTL2} d}
            {SA2P sg13_lv_nmos 1 0.13 1 {R2P CMA VBN} u}
            {SB1NP sg13_lv_nmos 1 0.13 1 {L2P CMB OUTP} u}
            {SA1NP sg13_lv_nmos 1 0.13 1 {L2P CMA VCMO} u}
        }
        centre {
            {MPC1 sg13_lv_nmos 0.5 0.13 1 {VCTL1 PD AVSS} u 0}
            {MB sg13_lv_nmos 2 0.3 2 {VBNC GB AVSS} u 0}
            {MDUM sg13_lv_nmos 1 0.13 1 {VCTL1 CMBB VCTL1} a 1}
            {MPC2 sg13_lv_nmos 0.5 0.13 1 {VCTL2 PD AVSS} u 1}
        }
        tap {ptap below AVSS}
        above {{O1P O1N} {LAP LAN} {R2P R2N} {L2P L2N} PD CMB CMA CMBB AVSS GB - VCTL1 - VBNC - VCTL2}
        below {VBN AVSS VCMO {O1P O1N} {RAP RAN} {R2P R2N} {OUTP OUTN}}
    }
    nmos {
        side {
            {M2AP sg13_lv_nmos 4.75 0.3 4 {OUTP O1P AVSS} u}
            {M2BP sg13_lv_nmos 4 0.3 2 {OUTP VCTL2 AVSS} u}
            {MNCP sg13_lv_nmos 10 0.5 4 {O1P VBNC NCP} d}
        }
        centre {
            {DN1 sg13_lv_nmos 8 0.3 1 {AVSS AVSS AVSS} a 0}
            {M3P1 sg13_lv_nmos 8 0.3 1 {NCP VCTL1 AVSS} u 0}
            {M3N1 sg13_lv_nmos 8 0.3 1 {NCN VCTL1 AVSS} u 0}
            {M3N2 sg13_lv_nmos 8 0.3 1 {NCN VCTL1 AVSS} u 1}
            {M3P2 sg13_lv_nmos 8 0.3 1 {NCP VCTL1 AVSS} u 1}
            {DN2 sg13_lv_nmos 8 0.3 1 {AVSS AVSS AVSS} a 1}
        }
        tap {ptap below AVSS}
        above {{OUTP OUTN} {O1P O1N} VBNC - VCTL2 - AVSS - VCTL1 - NCP NCN}
        below {AVSS {O1P O1N}}
    }
    pmos {
        side {
            {SB1PP sg13_lv_pmos 2 0.13 1 {L2P CMBB OUTP} u}
            {SA1PP sg13_lv_pmos 2 0.13 1 {L2P CMAB VCMO} u}
            {M4P sg13_lv_pmos 10 0.5 9 {OUTP VBP AVDD} u}
            {MPCP sg13_lv_pmos 10 0.5 4 {O1P AVSS D1P} d}
            {MBP_P sg13_lv_pmos 5 0.5 1 {VBNC VBP AVDD} u}
        }
        centre {
            {MT sg13_lv_pmos 10 0.5 8 {TAIL VBP AVDD} u 0}
        }
        tap {ntap below AVDD}
        above {CMBB CMAB {L2P L2N} AVSS VBP {OUTP OUTN} {D1P D1N} VBNC TAIL}
        below {{OUTP OUTN} VCMO AVDD {O1P O1N}}
    }
    input {
        side {}
        centre {
            {DP1 sg13_lv_pmos 10 0.3 1 {TAIL TAIL TAIL} a 0}
            {M1P1 sg13_lv_pmos 10 0.3 2 {D1P INP TAIL} d 0}
            {M1N1 sg13_lv_pmos 10 0.3 2 {D1N INN TAIL} d 0}
            {M1N2 sg13_lv_pmos 10 0.3 2 {D1N INN TAIL} d 1}
            {M1P2 sg13_lv_pmos 10 0.3 2 {D1P INP TAIL} d 1}
            {DP2 sg13_lv_pmos 10 0.3 1 {TAIL TAIL TAIL} a 1}
        }
        tap {ntap above TAIL}
        above {INP TAIL INN}
        below {D1P D1N}
    }
}

# Width of a device from its centre to its outer edge, gate pad side included
proc reach {l nf} {
    return [expr {$nf / 2.0 * ($l + 0.38) + 1.0}]
}

# Place one device with its origin at (x, y) and queue its terminal stubs
proc device {name model w l nf nets orientation flipped x y row} {
    global stubs
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$model $name w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 viagate 0
    select cell $name
    set def [instance list celldef $name]
    delete
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $def child 0 0
    identify $name

    lassign $nets drain gate source
    set pitch [expr {$l + 0.38}]
    set centre [expr {$y - 0.095}]
    set top [expr {$centre + $w / 2.0 - 0.03}]
    set bottom [expr {$centre - $w / 2.0 + 0.03}]
    set gate_y [expr {$centre + $w / 2.0 + 0.22}]
    for {set strip 0} {$strip <= $nf} {incr strip} {
        set sx [expr {$x + ($strip - $nf / 2.0) * $pitch}]
        set index [expr {$flipped ? $nf - $strip : $strip}]
        set net [expr {$index % 2 == 0 ? $drain : $source}]
        set up [expr {$orientation eq "a" || ($orientation eq "u") == ($index % 2 == 0)}]
        lappend stubs [list $row [expr {$up ? "above" : "below"}] $net $sx [expr {$up ? $top : $bottom}] 0.2]
    }

    # Join the gates in Metal1 and take them up at the outer end
    set first [expr {$x - ($nf - 1) / 2.0 * $pitch}]
    set last [expr {$x + ($nf - 1) / 2.0 * $pitch}]
    set side [expr {$flipped ? 1 : -1}]
    set gx [expr {$x + $side * ($nf / 2.0 * $pitch + 0.55)}]
    paint_box metal1 [expr {min($gx, $first)}] [expr {$gate_y - 0.1}] [expr {max($gx, $last)}] [expr {$gate_y + 0.1}]
    square metal1 $gx $gate_y 0.15
    square via1 $gx $gate_y 0.1
    lappend stubs [list $row above $gate $gx [expr {$gate_y - 0.145}] 0.2]
}

# Place the rows from the bottom up
set y 0.0
set tracks {}
set row_bounds {}
foreach {row spec} $rows {
    set side [dict get $spec side]
    set centre [dict get $spec centre]
    set wide 0
    foreach entry [concat $side $centre] {
        set wide [expr {max($wide, [lindex $entry 2])}]
    }

    # Tracks below the row
    set below [dict get $spec below]
    set count [llength $below]
    set first_track [expr {$y + 0.6}]
    for {set index 0} {$index < $count} {incr index} {
        set entry [lindex $below [expr {$count - 1 - $index}]]
        if {$entry ne "-"} {
            dict set tracks $row below $entry [expr {$first_track + $index * $track_pitch}]
        }
    }
    set y [expr {$first_track + ($count - 1) * $track_pitch + 0.9}]
    lassign [dict get $spec tap] tap_type tap_side tap_net
    if {$tap_side eq "below"} {
        set tap_y [expr {$y + 0.4}]
        set y [expr {$y + 1.6}]
    }
    set row_y [expr {$y + $wide / 2.0 + 0.095}]
    set y [expr {$row_y - 0.095 + $wide / 2.0 + 0.8}]
    if {$tap_side eq "above"} {
        set tap_y [expr {$y + 0.5}]
        set y [expr {$y + 1.6}]
    }

    # Lay out the centre group, then each half outwards from it
    set width 0
    foreach entry $centre {
        lassign $entry name model w l nf
        set width [expr {$width + 2 * [reach $l $nf]}]
    }
    set x [expr {-$width / 2.0}]
    set left_end $x
    set right_end [expr {-$x}]
    foreach entry $centre {
        lassign $entry name model w l nf nets orientation flipped
        set x [expr {$x + [reach $l $nf]}]
        device $name $model $w $l $nf $nets $orientation $flipped $x $row_y $row
        set x [expr {$x + [reach $l $nf]}]
    }
    set x [expr {-$width / 2.0}]
    foreach entry [lreverse $side] {
        lassign $entry name model w l nf nets orientation
        set x [expr {$x - [reach $l $nf]}]
        device $name $model $w $l $nf $nets $orientation 0 $x $row_y $row
        set mirrored [string replace $name end end N]
        set mirrored_nets [lmap net $nets {other $net}]
        device $mirrored $model $w $l $nf $mirrored_nets $orientation 1 [expr {-$x}] $row_y $row
        set x [expr {$x - [reach $l $nf]}]
    }
    set left_end [expr {min($left_end, $x)}]
    set right_end [expr {-$left_end}]

    # Tie the bodies along the row, and take the tie to its track at both ends
    set tap_left [expr {$left_end - 1.0}]
    set tap_right [expr {$right_end + 1.0}]
    paint_box [expr {$tap_type eq "ptap" ? "ptapdiff" : "ntapdiff"}] $tap_left [expr {$tap_y - 0.5}] $tap_right [expr {$tap_y + 0.5}]
    paint_box [expr {$tap_type eq "ptap" ? "ptapc" : "ntapc"}] [expr {$tap_left + 0.2}] [expr {$tap_y - 0.15}] [expr {$tap_right - 0.2}] [expr {$tap_y + 0.15}]
    paint_box metal1 [expr {$tap_left + 0.15}] [expr {$tap_y - 0.2}] [expr {$tap_right - 0.15}] [expr {$tap_y + 0.2}]
    foreach end [list [expr {$tap_left + 0.5}] [expr {$tap_right - 0.5}]] {
        square via1 $end $tap_y 0.1
        lappend stubs [list $row $tap_side $tap_net $end [expr {$tap_y + ($tap_side eq "below" ? 0.145 : -0.145)}] 0.2]
    }
    if {$tap_type eq "ntap"} {
        set well_bottom [expr {min($tap_y - 1.0, $row_y - 0.095 - $wide / 2.0 - 0.4)}]
        set well_top [expr {max($tap_y + 1.0, $row_y - 0.095 + $wide / 2.0 + 0.45)}]
        paint_box nwell [expr {$tap_left - 0.5}] $well_bottom [expr {$tap_right + 0.5}] $well_top
    }
    dict set row_bounds $row [list $tap_left $tap_right]

    # Tracks above the row
    set above [dict get $spec above]
    set first_track [expr {$y + 0.6}]
    set index 0
    foreach entry $above {
        if {$entry ne "-"} {
            dict set tracks $row above $entry [expr {$first_track + $index * $track_pitch}]
        }
        incr index
    }
    set y [expr {$first_track + ([llength $above] - 1) * $track_pitch + 0.6}]
}

# Resistors above the block: the bias divider chain in the middle, RZP and RZN beside it.
# RB1 is 5 and RB2 16 equal segments of 12 um in series, so the divider keeps its ratio.
set top_half {{O1P O1N} {ZP ZN} VBNC GB AVSS}
set count [llength $top_half]
set first_track [expr {$y + 0.6}]
for {set index 0} {$index < $count} {incr index} {
    dict set tracks top below [lindex $top_half [expr {$count - 1 - $index}]] [expr {$first_track + $index * $track_pitch}]
}
set resistor_y [expr {$first_track + ($count - 1) * $track_pitch + 1.0 + 6.6}]

proc resistor {name w l x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::rppd $name w $w l $l m 1 bar 0 guard 0
    select cell $name
    set def [instance list celldef $name]
    delete
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $def child 0 0
    identify $name
    return [expr {$l / 2.0 + 0.28}]
}

set segments 21
set segment_pitch 1.5
set chain_left [expr {-($segments - 1) / 2.0 * $segment_pitch}]
for {set index 0} {$index < $segments} {incr index} {
    set x [expr {$chain_left + $index * $segment_pitch}]
    set end [resistor RB$index 0.5 12 $x $resistor_y]
    if {$index < $segments - 1} {
        set jump [expr {$index % 2 == 0 ? $end : -$end}]
        paint_box metal2 [expr {$x - 0.18}] [expr {$resistor_y + $jump - 0.18}] [expr {$x + $segment_pitch + 0.18}] [expr {$resistor_y + $jump + 0.18}]
    }
}

# Tap the chain: VBNC at the first bottom end, GB between the segments 4 and 5, AVSS at the last top end
set low_end [expr {$resistor_y - $end}]
lappend stubs [list top below VBNC $chain_left [expr {$low_end + 0.1}] 0.2]
set gb_x [expr {$chain_left + 4.5 * $segment_pitch}]
paint_box metal2 [expr {$gb_x - 0.1}] [expr {$resistor_y + $end}] [expr {$gb_x + 0.1}] [expr {$resistor_y + $end - 2.0}]
lappend stubs [list top below GB $gb_x [expr {$resistor_y + $end - 2.0}] 0.2]
set last_x [expr {-$chain_left}]
paint_box metal2 [expr {$last_x - 0.1}] [expr {$resistor_y + $end + 0.18}] [expr {$last_x + 1.2}] [expr {$resistor_y + $end - 0.18}]
lappend stubs [list top below AVSS [expr {$last_x + 1.1}] [expr {$resistor_y + $end}] 0.2]

# Place the zero resistors with O1 at the top end and Z at the bottom
foreach {name side o1 z} {RZP -1 O1P ZP RZN 1 O1N ZN} {
    set x [expr {$side * (-$chain_left + 3.0)}]
    set end [resistor $name 1 9 $x $resistor_y]
    lappend stubs [list top below $z $x [expr {$resistor_y - $end + 0.1}] 0.2]
    set jog [expr {$x + $side * 1.2}]
    paint_box metal2 [expr {$x - $side * 0.18}] [expr {$resistor_y + $end - 0.18}] [expr {$jog + $side * 0.1}] [expr {$resistor_y + $end + 0.18}]
    lappend stubs [list top below $o1 $jog [expr {$resistor_y + $end}] 0.2]
}

# Spines of risers beside the block, one Metal4 riser a net, mirrored on the N side
set block_left 0.0
dict for {row bounds} $row_bounds {
    set block_left [expr {min($block_left, [lindex $bounds 0] - 0.6)}]
}
set block_left [expr {min($block_left, -(-$chain_left + 3.0) - 2.0)}]
set risers {CMBB TAIL VCMO GB VBNC - VCTL2 - AVSS - VCTL1 - ZP D1P R2P L2P LAP RAP OUTP O1P}
set riser_pitch 1.2
set riser_x {}
set index 0
foreach net $risers {
    set x [expr {$block_left - 1.0 - $index * $riser_pitch}]
    if {$net ne "-"} {
        dict set riser_x $net -1 $x
        dict set riser_x [other $net] 1 [expr {-$x}]
    }
    incr index
}
set spine_left [expr {$block_left - 1.0 - $index * $riser_pitch}]

# Which side a net belongs to: -1 for the P half, 1 for the N half, 0 for both
proc half_of {net} {
    if {[other $net] eq $net} {
        return 0
    }
    return [expr {[string index $net end] eq "P" ? -1 : 1}]
}

# Capacitor columns outside the spines, mirrored. Each: name w {top bottom}.
set caps {
    {C1AP 7.1 {O1P VCTL1}}
    {C1P 10 {OUTP VCTL2}}
    {C2AP 5 {LAP RAP}}
    {C2P 6 {L2P R2P}}
    {CCP 30.5 {ZP OUTP}}
}
set cap_edge [expr {$spine_left - 3.5}]
set cap_y 2.0
set reaches {}
foreach entry $caps {
    lassign $entry name w nets
    set plate [expr {$w / 2.0 + 0.6}]
    set cy [expr {$cap_y + $plate}]
    foreach side {-1 1} {
        set cap_name [expr {$side < 0 ? $name : [string replace $name end end N]}]
        set cx [expr {$side * (-$cap_edge + $plate)}]
        box 0um 0um 0um 0um
        magic::gencell sg13g2::cap_cmim $cap_name w $w l $w wmax 30.5 lmax 30.5
        select cell $cap_name
        set def [instance list celldef $cap_name]
        delete
        box [g $cx]um [g $cy]um [g $cx]um [g $cy]um
        getcell $def child 0 0
        identify $cap_name

        lassign $nets top bottom
        if {$side > 0} {
            set top [other $top]
            set bottom [other $bottom]
        }
        set inner [expr {$cx - $side * $plate}]

        # Bottom plate: a Metal5 strip to its riser, 2 um below the centre
        set ty [expr {$cy - 2.0}]
        set rx [dict get $riser_x $bottom $side]
        paint_box metal5 $inner [expr {$ty - 0.25}] [expr {$rx - $side * 0.2}] [expr {$ty + 0.25}]
        square via4 $rx $ty 0.1
        dict lappend reaches $bottom $ty

        # Top plate: TopMetal1 out to TopVia1 on a Metal5 island 1.2 um clear of the plate, then to its riser
        set ty [expr {$cy + 1.5}]
        set rx [dict get $riser_x $top $side]
        set via_x [expr {$inner - $side * 1.6}]
        paint_box metal6 [expr {$inner + $side * 0.9}] [expr {$ty - 0.85}] [expr {$via_x - $side * 0.65}] [expr {$ty + 0.85}]
        paint_box via5 [expr {$via_x - 0.31}] [expr {$ty - 0.31}] [expr {$via_x + 0.31}] [expr {$ty + 0.31}]
        paint_box metal5 [expr {$inner - $side * 1.2}] [expr {$ty - 0.45}] [expr {$rx - $side * 0.2}] [expr {$ty + 0.45}]
        square via4 $rx $ty 0.1
        dict lappend reaches $top $ty
    }
    set cap_y [expr {$cy + $plate + 1.5}]
}

# Draw the stubs: Metal2 from each terminal to its track, with Via2 on the track
proc track_of {row half net} {
    global tracks
    dict for {entry y} [dict get $tracks $row $half] {
        if {$net in $entry} {
            return $y
        }
    }
    error "no track for $net in $row $half"
}
set spans {}
foreach stub $stubs {
    lassign $stub row half net x y width
    set ty [track_of $row $half $net]
    set w [expr {$width / 2.0}]
    set end [expr {$ty > $y ? $ty + 0.2 : $ty - 0.2}]
    paint_box metal2 [expr {$x - $w}] $y [expr {$x + $w}] $end
    square via2 $x $ty 0.1
    dict lappend spans [list $row $half $net] $x
}

# Give the tracks of each matched pair the same length
foreach {row half pair} {input above {INP INN} input below {D1P D1N} nmos above {NCP NCN}} {
    set keys [lmap net $pair {list $row $half $net}]
    set xs [concat {*}[lmap key $keys {dict get $spans $key}]]
    foreach key $keys {
        dict set spans $key $xs
    }
}

# Draw the tracks in Metal3, each from its stubs to its risers
dict for {row halves} $tracks {
    dict for {half entries} $halves {
        dict for {entry ty} $entries {
            set taken {}
            foreach net $entry {
                # A track with no stub is a shield between its risers
                set xs {}
                if {[dict exists $spans [list $row $half $net]]} {
                    set xs [dict get $spans [list $row $half $net]]
                }
                set sides [expr {[half_of $net] == 0 ? {-1 1} : [half_of $net]}]
                foreach side $sides {
                    if {[dict exists $riser_x $net $side]} {
                        lappend xs [dict get $riser_x $net $side]
                        dict lappend reaches $net $ty
                    }
                }
                if {[llength $xs] < 2} {
                    error "track $net in $row $half has nothing to join"
                }
                set low [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
                set high [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
                foreach span $taken {
                    if {$low < [lindex $span 1] + 0.5 && $high > [lindex $span 0] - 0.5} {
                        error "tracks $entry overlap in $row $half"
                    }
                }
                lappend taken [list $low $high]
                paint_box metal3 $low [expr {$ty - 0.15}] $high [expr {$ty + 0.15}]
                foreach side $sides {
                    if {[dict exists $riser_x $net $side]} {
                        square via3 [dict get $riser_x $net $side] $ty 0.1
                    }
                }
                dict set label_at $net [list [expr {($low + $high) / 2.0}] $ty metal3]
            }
        }
    }
}

# Draw the risers from their lowest to their highest connection
dict for {net ys} $reaches {
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach side {-1 1} {
        if {[dict exists $riser_x $net $side]} {
            set x [dict get $riser_x $net $side]
            paint_box metal4 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        }
    }
}

# Label the ports on their tracks; PDB has no device in this cell and gets a pad of its own
foreach port {AVDD AVSS INP INN OUTP OUTN VBP VBN VCMO PD CMA CMAB CMB CMBB} {
    lassign [dict get $label_at $port] x y layer
    box [g [expr {$x - 0.1}]]um [g [expr {$y - 0.1}]]um [g [expr {$x + 0.1}]]um [g [expr {$y + 0.1}]]um
    label $port c $layer
    port make
}
paint_box metal3 [expr {$block_left}] -2.0 [expr {$block_left + 1.0}] -1.0
box [g $block_left]um -2um [g [expr {$block_left + 1.0}]]um -1um
label PDB c metal3
port make

# Check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors in Magic: [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "DRC [llength $boxes] $rule: [lrange $boxes 0 1]" }
gds write ota.gds
quit -noprompt
