# MDAC capacitor pair

random seed 1
drc off
cellname create mdac_cap
load mdac_cap

proc paint_box {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Unit pitch leaves a channel for the bottom-plate taps between plates
set plate 10.28
set gap 2.4
set pitch [expr {$plate + $gap}]
set half [expr {$plate / 2.0}]
set top_half 4.34

# Active units of the 4 x 4 core, bottom row first. Each capacitor's four units have the array's
# centre as their centroid, and the N half is the P half mirrored.
set core {
    {CSP CFP CFN CSN}
    {CSN CFN CFP CSP}
    {CFN CSN CSP CFP}
    {CFP CSP CSN CFN}
}

# Offsets of the Metal4 bottom-plate lines and TopMetal2 top-plate lines in each row, and of the spines
set line_offset {CSP -3.6 CFP -1.2 CSN 1.2 CFN 3.6}
set top_offset {0 {TOPP 2.9 TOPN -2.9} 1 {TOPP -2.9 TOPN 2.9}}
set left_spine {CSP -4.0 CFP -2.6}
set right_spine {CSN -4.0 CFN -2.6}

proc centre {index} {
    global pitch
    return [expr {$index * $pitch}]
}

# Place one unit centred on its grid point
proc unit {column row} {
    global half
    set x [expr {[centre $column] - $half}]
    set y [expr {[centre $row] - $half}]
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::cap_cmim unit_${column}_${row} w 9.08 l 9.08
}

# Place the 6 x 6 array, the outer ring as dummies
for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 6} {incr column} {
        unit $column $row
    }
}

# Short each dummy's plates through a Metal5 tab and TopVia1 on its outer side
proc dummy_short {column row side} {
    global half top_half
    set x [centre $column]
    set y [centre $row]
    switch $side {
        w {set dx -1; set dy 0}
        e {set dx 1; set dy 0}
        s {set dx 0; set dy -1}
        n {set dx 0; set dy 1}
    }
    set via_at [expr {$half + 1.0}]
    set vx [expr {$x + $dx * $via_at}]
    set vy [expr {$y + $dy * $via_at}]
    set reach [expr {$half + 1.7}]
    if {$dx != 0} {
        paint_box metal5 [expr {min($x + $dx * $half, $x + $dx * $reach)}] [expr {$y - 0.9}] \
            [expr {max($x + $dx * $half, $x + $dx * $reach)}] [expr {$y + 0.9}]
        paint_box metal6 [expr {min($x + $dx * ($top_half - 0.1), $x + $dx * ($reach - 0.05))}] [expr {$y - 0.85}] \
            [expr {max($x + $dx * ($top_half - 0.1), $x + $dx * ($reach - 0.05))}] [expr {$y + 0.85}]
    } else {
        paint_box metal5 [expr {$x - 0.9}] [expr {min($y + $dy * $half, $y + $dy * $reach)}] \
            [expr {$x + 0.9}] [expr {max($y + $dy * $half, $y + $dy * $reach)}]
        paint_box metal6 [expr {$x - 0.85}] [expr {min($y + $dy * ($top_half - 0.1), $y + $dy * ($reach - 0.05))}] \
            [expr {$x + 0.85}] [expr {max($y + $dy * ($top_half - 0.1), $y + $dy * ($reach - 0.05))}]
    }
    paint_box via5 [expr {$vx - 0.31}] [expr {$vy - 0.31}] [expr {$vx + 0.31}] [expr {$vy + 0.31}]
}

for {set index 0} {$index < 6} {incr index} {
    dummy_short 0 $index w
    dummy_short 5 $index e
    if {$index > 0 && $index < 5} {
        dummy_short $index 0 s
        dummy_short $index 5 n
    }
}

# Wire each active unit: bottom plate by a Metal5 tab and Via4 to its Metal4 line, top plate by TopVia2 to its TopMetal2 line
set left_edge [expr {[centre 0] - $half - 5.0}]
set right_edge [expr {[centre 5] + $half + 5.0}]

# Run the top-plate spines in the channels inside the dummy columns, so that no top-plate line crosses a dummy
set top_left [expr {[centre 0] + $half + $gap / 2.0}]
set top_right [expr {[centre 5] - $half - $gap / 2.0}]
set reach_p {}
set reach_n {}
for {set row 0} {$row < 4} {incr row} {
    set y [centre [expr {$row + 1}]]
    foreach net {CSP CFP CSN CFN TOPP TOPN} {
        dict set first $net 1e9
        dict set last $net -1e9
    }
    for {set column 0} {$column < 4} {incr column} {
        set x [centre [expr {$column + 1}]]
        set net [lindex $core $row $column]
        set top [expr {[string index $net 2] eq "P" ? "TOPP" : "TOPN"}]
        foreach name [list $net $top] {
            dict set first $name [expr {min([dict get $first $name], $x)}]
            dict set last $name [expr {max([dict get $last $name], $x)}]
        }
        set ly [expr {$y + [dict get $line_offset $net]}]
        set tab [expr {$x - $half}]
        paint_box metal5 [expr {$tab - 1.0}] [expr {$ly - 0.25}] $tab [expr {$ly + 0.25}]
        paint_box via4 [expr {$tab - 0.75}] [expr {$ly - 0.1}] [expr {$tab - 0.55}] [expr {$ly + 0.1}]
        set ty [expr {$y + [dict get $top_offset [expr {$row % 2}] $top]}]
        paint_box via6 [expr {$x - 1.0}] [expr {$ty - 1.0}] [expr {$x + 1.0}] [expr {$ty + 1.0}]
    }

    # Run the lines from each side's spines to the farthest unit of the net
    foreach net {CSP CFP} {
        set ly [expr {$y + [dict get $line_offset $net]}]
        set sx [expr {$left_edge + [dict get $left_spine $net]}]
        paint_box metal4 [expr {$sx - 0.3}] [expr {$ly - 0.25}] [expr {[dict get $last $net] - $half - 0.45}] [expr {$ly + 0.25}]
        paint_box via3 [expr {$sx - 0.1}] [expr {$ly - 0.1}] [expr {$sx + 0.1}] [expr {$ly + 0.1}]
    }
    foreach net {CSN CFN} {
        set ly [expr {$y + [dict get $line_offset $net]}]
        set sx [expr {$right_edge - [dict get $right_spine $net]}]
        paint_box metal4 [expr {[dict get $first $net] - $half - 0.95}] [expr {$ly - 0.25}] [expr {$sx + 0.3}] [expr {$ly + 0.25}]
        paint_box via3 [expr {$sx - 0.1}] [expr {$ly - 0.1}] [expr {$sx + 0.1}] [expr {$ly + 0.1}]
    }
    set ty [expr {$y + [dict get $top_offset [expr {$row % 2}] TOPP]}]
    paint_box metal7 [expr {$top_left - 1.0}] [expr {$ty - 1.0}] [expr {[dict get $last TOPP] + 1.0}] [expr {$ty + 1.0}]
    set ty [expr {$y + [dict get $top_offset [expr {$row % 2}] TOPN]}]
    paint_box metal7 [expr {[dict get $first TOPN] - 1.0}] [expr {$ty - 1.0}] [expr {$top_right + 1.0}] [expr {$ty + 1.0}]
}

# Spines and port labels
set low [expr {[centre 1] - $half}]
set high [expr {[centre 4] + $half}]
proc spine {layer x width low high net} {
    set w [expr {$width / 2.0}]
    paint_box $layer [expr {$x - $w}] $low [expr {$x + $w}] $high
    box [expr {$x - $w}]um ${low}um [expr {$x + $w}]um ${high}um
    label $net c $layer
    port make
}
foreach net {CSP CFP} {
    spine metal3 [expr {$left_edge + [dict get $left_spine $net]}] 0.6 $low $high $net
}
foreach net {CSN CFN} {
    spine metal3 [expr {$right_edge - [dict get $right_spine $net]}] 0.6 $low $high $net
}
spine metal7 $top_left 2.0 $low $high TOPP
spine metal7 $top_right 2.0 $low $high TOPN

# Tie the dummies of each half to its CSP or CSN, so that no plate floats. Metal5 straps join
# them along the outer column and the outer rows, and a strip takes them to the spine.
foreach {side columns net} {-1 {0 1 2} CSP 1 {3 4 5} CSN} {
    set outer [expr {$side < 0 ? 0 : 5}]
    set x [centre $outer]
    for {set row 0} {$row < 5} {incr row} {
        paint_box metal5 [expr {$x - 0.5}] [expr {[centre $row] + $half}] [expr {$x + 0.5}] [expr {[centre [expr {$row + 1}]] - $half}]
    }
    foreach row {0 5} {
        foreach column [lrange $columns 0 end-1] {
            paint_box metal5 [expr {[centre $column] + $half}] [expr {[centre $row] - 0.5}] [expr {[centre [expr {$column + 1}]] - $half}] [expr {[centre $row] + 0.5}]
        }
    }
    set spine_x [expr {$side < 0 ? $left_edge + [dict get $left_spine $net] : $right_edge - [dict get $right_spine $net]}]
    set y [centre 1]
    paint_box metal5 [expr {$x + $side * $half}] [expr {$y - 0.9}] [expr {$spine_x + $side * 0.3}] [expr {$y + 0.9}]
    paint_box metal4 [expr {$spine_x - 0.2}] [expr {$y - 0.2}] [expr {$spine_x + 0.2}] [expr {$y + 0.2}]
    paint_box via4 [expr {$spine_x - 0.1}] [expr {$y - 0.1}] [expr {$spine_x + 0.1}] [expr {$y + 0.1}]
    paint_box via3 [expr {$spine_x - 0.1}] [expr {$y - 0.1}] [expr {$spine_x + 0.1}] [expr {$y + 0.1}]
}

# Check and write
select top cell
drc on
drc check
drc catchup
puts "DRC errors in Magic: [drc list count total]"
foreach {rule boxes} [drc listall why] { puts "DRC [llength $boxes] $rule: [lrange $boxes 0 1]" }
gds write mdac_cap.gds
quit -noprompt
