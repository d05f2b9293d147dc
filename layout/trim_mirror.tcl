drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# unit cell: one 3.75/8 unit finger above its switches, 9.2 x 6.6 um
# metal2 columns: vdd at 0.8, then one track for each output and dump
set cw 9.2
set ch 6.6
set tracks {rep_out rep_dump ilna1 lna1_dump ilna2 lna2_dump icas}
proc track {i} { expr {1.75 + 0.9 * $i} }

proc columns {height} {
    rect m2 0.8 0 1.4 $height
    for {set i 0} {$i < 7} {incr i} {
        rect m2 [track $i] 0 [expr {[track $i] + 0.4}] $height
    }
}

# 3.75/8 unit finger, the same in every copy and in the pbias diode of bias_core
proc unit {} {
    rect pdiff 0 2.3 8.8 6.05
    rect pmos 0.4 2.3 8.4 6.05
    rect poly 0.4 2.12 8.4 2.3
    rect poly 0.4 6.05 8.4 6.23
    rect pdc 0.12 2.42 0.28 5.93
    rect pdc 8.52 2.42 8.68 5.93
    rect m1 0.07 2.37 0.33 5.98
    rect m1 8.47 2.37 8.73 5.98
    rect m1 0.07 3.8 1.45 4.4
    rect via1 0.95 3.85 1.25 4.35
    columns 6.6
}

# gate head on pbias, joined along the row
proc head {} {
    rect poly 0 6.2 9.2 6.5
    rect pc 0.6 6.27 8.2 6.43
    rect m1 0 6.22 9.2 6.48
}

# 7.5/0.3 switch or cascode finger, one for each unit finger as in the schematic
# its poly gate line is contacted up to metal3 at the cell's left
proc switch_gate {y} {
    rect pmos 0.7 $y 8.2 [expr {$y + 0.3}]
    rect poly 0.23 $y 0.7 [expr {$y + 0.3}]
    rect poly 8.2 $y 8.38 [expr {$y + 0.3}]
    rect pc 0.3 [expr {$y + 0.07}] 0.46 [expr {$y + 0.23}]
    rect m1 0.24 $y 0.54 [expr {$y + 0.3}]
    rect via1 0.29 [expr {$y + 0.05}] 0.49 [expr {$y + 0.25}]
    # the pad grows away from the other gate to reach the least metal2 area
    set grow [expr {$y > 1.0 ? 0.5 : -0.2}]
    rect m2 0.2 [expr {min($y, $y + $grow)}] 0.56 [expr {max($y + 0.3, $y + $grow)}]
    rect via2 0.29 [expr {$y + 0.05}] 0.49 [expr {$y + 0.25}]
}

proc stripe {y} {
    rect pdc 0.82 [expr {$y + 0.07}] 8.08 [expr {$y + 0.23}]
}

proc output_via {copy y} {
    set x [track [lsearch $::tracks $copy]]
    rect via1 [expr {$x + 0.1}] $y [expr {$x + 0.3}] [expr {$y + 0.2}]
}

# the unit's drain up to its copy's metal4 line, which joins every unit of the group
set node_line {rep 2.5 lna1 3.4 lna2 4.3}
proc node_stack {copy} {
    set y [dict get $::node_line $copy]
    foreach layer {via1 via2 via3} {
        rect $layer 8.5 [expr {$y + 0.1}] 8.7 [expr {$y + 0.3}]
    }
    rect m2 8.4 $y 8.8 [expr {$y + 0.4}]
    rect m3 8.4 $y 8.8 [expr {$y + 0.4}]
}

proc new_cell {name} {
    load $name
    box 0 0 0 0
}

# bit unit: output switch (on) and dump switch (off) in one island, the unit's drain between them
foreach copy {rep lna1 lna2} out {rep_out ilna1 ilna2} {
    new_cell trim_bit_$copy
    unit
    head
    rect pdiff 0.7 0.3 8.2 2.0
    switch_gate 0.65
    switch_gate 1.35
    stripe 0.3
    stripe 1.0
    stripe 1.7
    rect m1 0.77 0.32 8.13 0.58
    rect m1 0.77 1.02 8.73 1.28
    rect m1 0.77 1.72 8.13 1.98
    rect m1 8.47 1.02 8.73 2.37
    output_via $out 1.75
    output_via ${copy}_dump 0.35
    node_stack $copy

    # fixed unit: the cascode alone
    new_cell trim_fixed_$copy
    unit
    head
    rect pdiff 0.7 0.95 8.2 2.0
    switch_gate 1.35
    stripe 1.0
    stripe 1.7
    rect m1 0.77 1.02 8.73 1.28
    rect m1 0.77 1.72 8.13 1.98
    rect m1 8.47 1.02 8.73 2.37
    output_via $out 1.75
    node_stack $copy
}

# icas unit: no cascode
new_cell trim_icas
unit
head
rect m1 0.77 1.02 8.73 1.28
rect m1 8.47 1.02 8.73 2.37
output_via icas 1.05

# dummy: gate, drain and source on vdd, gate contacted below
foreach name {trim_dummy trim_dummy_strip} {
    new_cell $name
    unit
    rect poly 0.4 1.7 8.4 2.12
    rect pc 0.6 1.77 8.2 1.93
    rect m1 0.07 1.72 8.73 1.98
    rect m1 0.07 1.98 0.33 2.37
    rect m1 8.47 1.98 8.73 2.37
}
# the strip carries pbias past a dummy that sits in an active row
rect m1 0 6.22 9.2 6.48

# n-well tie row, 1.4 um
set tap_h 1.4
new_cell trim_tap
rect nsd 0 0.4 9.2 1.0
rect nsc 0.2 0.47 9.0 0.93
rect m1 0 0.42 9.2 0.98
rect via1 0.95 0.55 1.25 0.85
columns $tap_h

load trim_mirror
box 0 0 0 0

# common-centroid plan
# a segment is half a row of 10 units sharing one pair of switch gate lines
# every segment holds 1 replica, 8 first-lna and 1 second-lna unit of one bit, or of the fixed units,
# and its point image about the array centre is the other half of the mirrored row, reversed
# the centre row is its own image and holds bit 0, icas and the odd fingers
# one pair of dummy segments (D) evens out the 30 fixed units
set pairs 24
set rows [expr {2 * $pairs + 1}]
set centre_row $pairs
set columns_count 20
set pattern {lna1 lna1 lna1 lna1 rep lna2 lna1 lna1 lna1 lna1}
set half {dummy dummy dummy dummy lna1 lna1 dummy dummy dummy dummy}
set empty {dummy dummy dummy dummy dummy dummy dummy dummy dummy dummy}
set centre {dummy dummy icas icas lna1 lna1 lna1 lna1 dummy rep lna2 dummy lna1 lna1 lna1 lna1 icas icas dummy dummy}

# segment pairs spread over the row pairs, each kind in proportion to its count
set counts {5 16 4 8 3 4 2 2 1 1 F 15 H 1 D 1}
set slot_count [expr {2 * $pairs}]
set slots {}
dict for {kind count} $counts { set placed($kind) 0 }
for {set i 0} {$i < $slot_count} {incr i} {
    set best ""
    set lead -1e9
    dict for {kind count} $counts {
        set due [expr {$count * ($i + 0.5) / double($slot_count) - $placed($kind)}]
        if {$due > $lead} { set lead $due; set best $kind }
    }
    incr placed($best)
    lappend slots $best
}

proc segment_cells {kind reversed} {
    global pattern half empty
    switch $kind {
        H { set list $half }
        D { set list $empty }
        default { set list $pattern }
    }
    if {$reversed} { set list [lreverse $list] }
    set cells {}
    foreach copy $list {
        if {$copy eq "dummy"} {
            lappend cells dummy
        } elseif {$kind eq "F" || $kind eq "H"} {
            lappend cells fixed_$copy
        } else {
            lappend cells bit_$copy
        }
    }
    return $cells
}

for {set r 0} {$r < $rows} {incr r} {
    set kinds($r) {}
    set cells($r) {}
}
for {set p 0} {$p < $pairs} {incr p} {
    set a [lindex $slots [expr {2 * $p}]]
    set b [lindex $slots [expr {2 * $p + 1}]]
    set mirror [expr {$rows - 1 - $p}]
    set kinds($p) [list $a $b]
    set cells($p) [concat [segment_cells $a 0] [segment_cells $b 0]]
    set kinds($mirror) [list $b $a]
    set cells($mirror) [concat [segment_cells $b 1] [segment_cells $a 1]]
}
set kinds($centre_row) {0 0}
set cells($centre_row) {}
foreach copy $centre {
    lappend cells($centre_row) [expr {$copy in {dummy icas} ? $copy : "bit_$copy"}]
}

# row heights, with a tie row at the bottom, the top and between rows at symmetric gaps
set gaps {4 9 14 19 24 25 30 35 40 45}
set y $tap_h
for {set r -1} {$r <= $rows} {incr r} {
    if {$r in $gaps} {
        lappend tie_rows $y
        set y [expr {$y + $tap_h}]
    }
    set row_y($r) $y
    set y [expr {$y + $ch}]
}
set top_tie $y
set array_top [expr {$y + $tap_h}]
set left [expr {-$cw}]
set right [expr {($columns_count + 1) * $cw}]

# units
for {set r -1} {$r <= $rows} {incr r} {
    set active [expr {$r >= 0 && $r < $rows}]
    for {set c -1} {$c <= $columns_count} {incr c} {
        set x [expr {$c * $cw}]
        if {!$active} {
            set cell dummy
        } elseif {$c < 0 || $c >= $columns_count} {
            set cell dummy_strip
        } else {
            set cell [lindex $cells($r) $c]
            if {$cell eq "dummy"} { set cell dummy_strip }
        }
        place trim_$cell $x $row_y($r)
    }
}
foreach y [concat 0 $tie_rows $top_tie] {
    for {set c -1} {$c <= $columns_count} {incr c} {
        place trim_tap [expr {$c * $cw}] $y
    }
}
rect nwell [expr {$left - 1.0}] 0 [expr {$right + 1.0}] $array_top

# side buses: pbias, then the switch gates, on metal2
set gate_nets {pcas on0 off0 on1 off1 on2 off2 on3 off3 on4 off4 on5 off5}
proc bus_x {side n} {
    global left right
    if {$side eq "left"} {
        return [expr {$left - 2.8 - 0.9 * $n}]
    }
    return [expr {$right + 1.8 + 0.9 * $n}]
}

# switch gate lines of each segment on metal3, out to the side buses
for {set r 0} {$r < $rows} {incr r} {
    foreach side {left right} kind $kinds($r) {
        if {$kind eq "D"} continue
        if {$kind eq "F" || $kind eq "H"} {
            set lines [list pcas 1.35]
        } else {
            set lines [list on$kind 1.35 off$kind 0.65]
        }
        foreach {net offset} $lines {
            set y [expr {$row_y($r) + $offset}]
            set x [bus_x $side [lsearch $gate_nets $net]]
            if {$side eq "left"} {
                rect m3 [expr {$x - 0.1}] $y [expr {10 * $cw - 0.3}] [expr {$y + 0.3}]
            } else {
                rect m3 [expr {10 * $cw + 0.1}] $y [expr {$x + 0.5}] [expr {$y + 0.3}]
            }
            rect via2 $x [expr {$y + 0.05}] [expr {$x + 0.4}] [expr {$y + 0.25}]
        }
    }
}

# unit drain lines of each segment on metal4, out to side buses on metal5 that meet in a top band
set node_nets {}
foreach copy {rep lna1 lna2} {
    foreach suffix {"" 0 1 2 3 4 5} { lappend node_nets ${copy}_u$suffix }
}
proc node_x {side n} {
    global left right
    if {$side eq "left"} {
        return [expr {$left - 14.8 - 0.9 * $n}]
    }
    return [expr {$right + 14.3 + 0.9 * $n}]
}
set node_low $array_top
for {set r 0} {$r < $rows} {incr r} {
    foreach side {left right} kind $kinds($r) {
        if {$kind eq "D"} continue
        set suffix [expr {$kind in {F H} ? "" : $kind}]
        dict for {copy offset} $node_line {
            set n [lsearch $node_nets ${copy}_u$suffix]
            set x [node_x $side $n]
            set y [expr {$row_y($r) + $offset}]
            set node_low [expr {min($node_low, $y)}]
            if {$side eq "left"} {
                rect m4 $x $y [expr {10 * $cw - 0.3}] [expr {$y + 0.4}]
            } else {
                rect m4 [expr {10 * $cw + 0.1}] $y [expr {$x + 0.4}] [expr {$y + 0.4}]
            }
            rect via4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        }
    }
}
set node_band [expr {$array_top + 3.0}]
foreach net $node_nets {
    set n [lsearch $node_nets $net]
    set y [expr {$node_band + 0.8 * $n}]
    rect m4 [node_x left 20] $y [expr {[node_x right 20] + 0.4}] [expr {$y + 0.4}]
    foreach side {left right} {
        set x [node_x $side $n]
        rect m5 $x $node_low [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via4 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
}

# pbias along each row's gate head
set pbias_x [expr {$left - 1.8}]
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$row_y($r) + 6.22}]
    rect m1 [expr {$pbias_x - 0.05}] $y $left [expr {$y + 0.26}]
    rect via1 $pbias_x [expr {$y + 0.03}] [expr {$pbias_x + 0.6}] [expr {$y + 0.23}]
}

# bottom band: the output buses, then the gate nets that join the two sides
proc band_y {j} { expr {-1.0 - 0.8 * $j} }
set band_left [bus_x left 12]
set band_right [expr {[bus_x right 12] + 0.4}]
for {set j 0} {$j < 7} {incr j} {
    set y [band_y $j]
    rect m3 $left $y [expr {$j % 2 ? 205.4 : $right}] [expr {$y + 0.4}]
    for {set c -1} {$c <= $columns_count} {incr c} {
        set x [expr {$c * $cw + [track $j]}]
        rect m2 $x $y [expr {$x + 0.4}] 0
        rect via2 $x [expr {$y + 0.1}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    }
}
foreach net $gate_nets {
    set n [lsearch $gate_nets $net]
    set y [band_y [expr {7 + $n}]]
    rect m3 $band_left $y $band_right [expr {$y + 0.4}]
    foreach side {left right} {
        set x [bus_x $side $n]
        rect m2 $x $y [expr {$x + 0.4}] $array_top
        rect via2 $x [expr {$y + 0.1}] [expr {$x + 0.4}] [expr {$y + 0.3}]
    }
}
rect m2 $pbias_x [band_y 0] [expr {$pbias_x + 0.6}] $array_top

# vdd rails, joined through every column's vdd track
set rail_low [expr {[band_y 20] - 0.4}]
rect m2 $left [expr {$rail_low - 1.4}] $right $rail_low
set rail_top [expr {$array_top + 0.4}]
rect m2 $left $rail_top $right [expr {$rail_top + 1.4}]
for {set c -1} {$c <= $columns_count} {incr c} {
    set x [expr {$c * $cw + 0.8}]
    rect m2 $x $rail_low [expr {$x + 0.6}] 0
    rect m2 $x $array_top [expr {$x + 0.6}] $rail_top
}

# transistor with its gates joined above, sources (even stripes) to a metal1 bar below
# and drains (odd stripes) to a metal2 bar across the middle; returns the right edge
proc fet {type x y w l nf} {
    set diff [dict get {n ndiff p pdiff} $type]
    set gate [dict get {n nmos p pmos} $type]
    set cont [dict get {n ndc p pdc} $type]
    set pitch [expr {$l + 0.4}]
    set x2 [expr {$x + $nf * $pitch + 0.4}]
    set top [expr {$y + $w}]
    set yc [expr {$y + $w / 2.0}]
    rect $diff $x $y $x2 $top
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + $i * $pitch}]
        if {$i < $nf} {
            rect $gate [expr {$sx + 0.4}] $y [expr {$sx + $pitch}] $top
            rect poly [expr {$sx + 0.4}] [expr {$y - 0.18}] [expr {$sx + $pitch}] $y
            rect poly [expr {$sx + 0.4}] $top [expr {$sx + $pitch}] [expr {$top + 0.2}]
        }
        rect $cont [expr {$sx + 0.12}] [expr {$y + 0.07}] [expr {$sx + 0.28}] [expr {$top - 0.07}]
        if {$i % 2 == 0} {
            rect m1 [expr {$sx + 0.07}] [expr {$y - 0.86}] [expr {$sx + 0.33}] [expr {$top - 0.07}]
        } else {
            rect m1 [expr {$sx + 0.07}] [expr {min($y + 0.07, $yc - 0.175)}] [expr {$sx + 0.33}] \
                [expr {max($top - 0.07, $yc + 0.175)}]
            rect via1 [expr {$sx + 0.1}] [expr {$yc - 0.1}] [expr {$sx + 0.3}] [expr {$yc + 0.1}]
            set last $sx
        }
    }
    rect poly [expr {$x + 0.3}] [expr {$top + 0.2}] [expr {$x2 - 0.3}] [expr {$top + 0.5}]
    rect pc [expr {$x + 0.37}] [expr {$top + 0.27}] [expr {$x2 - 0.37}] [expr {$top + 0.43}]
    rect m1 [expr {$x + 0.3}] [expr {$top + 0.22}] [expr {$x2 - 0.3}] [expr {$top + 0.48}]
    rect m1 $x [expr {$y - 0.86}] $x2 [expr {$y - 0.6}]
    rect m2 [expr {$x + $pitch + 0.05}] [expr {$yc - 0.15}] [expr {$last + 0.35}] [expr {$yc + 0.15}]
    return $x2
}

# metal1 bar (bottom edge y) up to a metal3 pad at x
proc drop {x y} {
    rect via1 [expr {$x + 0.1}] [expr {$y + 0.03}] [expr {$x + 0.3}] [expr {$y + 0.23}]
    rect m2 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect via2 [expr {$x + 0.1}] [expr {$y + 0.03}] [expr {$x + 0.3}] [expr {$y + 0.23}]
    rect m3 $x $y [expr {$x + 0.4}] [expr {$y + 0.4}]
}

# metal on every level from..to with 0.05 um of margin, then the cuts
proc stack {x1 y1 x2 y2 from to} {
    for {set k $from} {$k <= $to} {incr k} {
        rect m$k [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    for {set k $from} {$k < $to} {incr k} {
        if {$k == 5} {
            rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
        } else {
            rect via$k $x1 $y1 $x2 $y2
        }
    }
}

proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {psc psd nsc nsd} $kind]
    rect $diff $x1 $y1 $x2 $y2
    rect $kind [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 $y1 $x2 $y2
}

# gate steering, one slice of 6.4 um for each bit and one for the rep_en inverter
# each slice is a column of devices crossed by metal3 lines, one for each of its nets
set slice_w 6.4
set logic_x -22.0
set logic_right [expr {$logic_x + 7 * $slice_w}]
rect m2 [expr {$logic_x - 0.5}] $rail_low $left [expr {$rail_low - 1.4}]
tap nsc $logic_x -18.5 $logic_right -17.7
for {set x [expr {$logic_x + 0.3}]} {$x < $logic_right - 0.5} {set x [expr {$x + 1.0}]} {
    rect via1 $x -18.4 [expr {$x + 0.5}] -17.8
}
rect nwell [expr {$logic_x - 0.5}] -27.2 [expr {$logic_right + 0.5}] -17.2
tap psc $logic_x -28.3 43.8 -27.7
rect m1 43.8 -28.3 44.62 -27.7
tap psc $logic_x -48.8 $logic_right -48.2

# rows: name type w l nf, sizes as in the schematic with 4 um fingers on the wide pull-downs,
# then per slice the gate, drain and source nets, "" for a shared bar
set rows_logic {
    MPOFFE p 0.3 0.5 1 {"" off ""}
    MPOFF p 0.3 0.5 1 {tb off ""}
    MPON p 0.3 0.5 1 {t on ""}
    MPTI p 0.6 0.13 1 {t tb ""}
    MNTI n 0.3 0.13 1 {t tb ""}
    MNON n 4 0.13 2 {t on ""}
    MNOFF n 4 0.13 4 {tb off offs}
    MNOFFE n 4 0.13 4 {"" offs ""}
}
set lines {t 0.6 tb 1.7 on 2.8 off 3.9 offs 5.0}
set inverter_lines {vdd 0.6 vss 1.7 pcas 2.8 rep_en_b 3.9 rep_en 5.0}
set cursor -19.0
foreach {name type w l nf nets} $rows_logic {
    if {$type eq "n" && $cursor > -28.65} { set cursor -28.65 }
    set y [expr {$cursor - $w - 0.65}]
    set cursor [expr {$y - 1.16}]
    set row_y_logic($name) [list $y $w]
    set gate_y [expr {$y + $w + 0.22}]
    set source_y [expr {$y - 0.86}]
    set drain_y [expr {$y + $w / 2.0 - 0.15}]
    for {set k 0} {$k < 7} {incr k} {
        set sx [expr {$logic_x + $k * $slice_w}]
        if {$k == 6} {
            if {$name ni {MPTI MNTI}} continue
            set nets {rep_en rep_en_b ""}
            set map $inverter_lines
        } else {
            set map $lines
        }
        fet $type [expr {$sx + 2.3}] $y $w $l $nf
        lassign $nets g d s
        rect m2 [expr {$sx + 0.2}] $drain_y [expr {$sx + 6.2}] [expr {$drain_y + 0.3}]
        set dx [expr {$sx + [dict get $map $d]}]
        rect via2 [expr {$dx + 0.1}] [expr {$drain_y + 0.05}] [expr {$dx + 0.3}] [expr {$drain_y + 0.25}]
        if {$g ne ""} {
            rect m1 [expr {$sx + 0.2}] $gate_y [expr {$sx + 6.2}] [expr {$gate_y + 0.26}]
            drop [expr {$sx + [dict get $map $g]}] $gate_y
        }
        if {$s ne ""} {
            rect m1 [expr {$sx + 0.2}] $source_y [expr {$sx + 6.2}] [expr {$source_y + 0.26}]
            drop [expr {$sx + [dict get $lines $s]}] $source_y
        }
    }
}

# shared bars, joined in the inverter slice
set sx6 [expr {$logic_x + 6 * $slice_w}]
proc shared {y net} {
    global logic_x logic_right sx6 inverter_lines
    set x [expr {$sx6 + [dict get $inverter_lines $net]}]
    set end [expr {$net in {vdd vss} ? $logic_right - 0.2 : $x + 0.4}]
    rect m1 [expr {$logic_x + 0.2}] $y $end [expr {$y + 0.26}]
    drop $x $y
}
foreach name {MPOFFE MPOFF MPON MPTI} {
    lassign $row_y_logic($name) y w
    shared [expr {$y - 0.86}] vdd
}
lassign $row_y_logic(MPOFFE) y w
shared [expr {$y + $w + 0.22}] rep_en
lassign $row_y_logic(MNOFFE) y w
shared [expr {$y + $w + 0.22}] rep_en
shared [expr {$y - 0.86}] pcas
lassign $row_y_logic(MNON) y w
shared [expr {$y - 0.86}] pcas
lassign $row_y_logic(MNTI) y w
shared [expr {$y - 0.86}] vss
drop [expr {$sx6 + 0.6}] -18.3
drop [expr {$sx6 + 1.7}] -28.2
drop [expr {$sx6 + 1.7}] -48.7

# slice lines, with the switch gates and pcas up to the band on metal4
for {set k 0} {$k < 7} {incr k} {
    set sx [expr {$logic_x + $k * $slice_w}]
    set map [expr {$k == 6 ? $inverter_lines : $lines}]
    foreach {net offset} $map {
        set x [expr {$sx + $offset}]
        rect m3 $x -49.0 [expr {$x + 0.4}] [expr {$k == 6 && $net eq "vdd" ? -17.9 : -19.2}]
        if {$k < 6 && $net in {on off}} {
            set band_net $net$k
        } elseif {$k == 6 && $net eq "pcas"} {
            set band_net pcas
        } else {
            continue
        }
        set y [band_y [expr {7 + [lsearch $gate_nets $band_net]}]]
        rect via3 [expr {$x + 0.1}] -19.55 [expr {$x + 0.3}] -19.35
        rect m4 $x -19.6 [expr {$x + 0.4}] [expr {$y + 0.4}]
        rect via3 [expr {$x + 0.1}] [expr {$y + 0.1}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    if {$k < 6} {
        pin trim$k m3 [expr {$sx + 0.6}] -49.0 [expr {$sx + 1.0}] -48.6
    }
}
set rep_en_x [expr {$sx6 + 5.0}]
set rep_en_b_x [expr {$sx6 + 3.9}]
pin rep_en m3 $rep_en_x -49.0 [expr {$rep_en_x + 0.4}] -48.6

# replica and reference switches
# MNREF, MNREPOFF and MNREP in a row right of the logic, sources below, drains joined on metal2
set yn -25.5
# MNREF 4/0.13, it carries 10 uA only
fet n 24.6 [expr {$yn + 0.5}] 4 0.13 1
rect m2 25.18 -23.6 25.48 -22.4
pin iref m2 25.18 -23.6 25.48 -22.4
rect m1 24.9 -20.78 25.6 -20.52
pin ref_en m1 24.9 -20.78 25.6 -20.52
drop 24.7 -25.86
rect m3 24.7 -27.2 25.1 -25.46
rect m3 24.7 -27.2 155.4 -26.8

# MNREPOFF 4/0.13
fet n 26.6 [expr {$yn + 0.5}] 4 0.13 1
rect m1 26.6 -27.7 27.0 -25.6
rect m2 27.18 -23.15 29.3 -22.85
rect m1 26.4 -20.78 27.23 -20.52
drop 26.4 -20.78
rect m3 26.4 -20.85 26.8 -20.38
rect via3 26.5 -20.75 26.7 -20.55
rect via3 [expr {$rep_en_b_x + 0.1}] -20.75 [expr {$rep_en_b_x + 0.3}] -20.55
rect m4 $rep_en_b_x -20.85 26.8 -20.45

# MNREP 100/0.13 in 20 fingers, for 250 uA with vrep at 0.45 V
fet n 28.6 $yn 5 0.13 20
drop 29.0 -20.28
rect m3 29.0 -20.28 29.4 -19.5
rect m3 $rep_en_x -19.9 29.4 -19.5
stack 33.0 -23.2 33.4 -22.8 2 4
rect m4 33.0 -23.15 33.4 [expr {[band_y 0] + 0.4}]
rect via3 33.1 [expr {[band_y 0] + 0.1}] 33.3 [expr {[band_y 0] + 0.3}]
drop 39.0 -26.36
stack 39.0 -26.4 39.4 -26.0 3 4
rect m4 39.0 -26.4 95.3 -26.0

# dump diodes in 5 um fingers, sizes as in the schematic, drain to gate beyond the last stripe
set diode_x 157.0
foreach {name l nf net line riser} {
    MNREPDUMP 1 20 rep_dump 1 170.0
    MNLNA1DUMP 0.35 20 lna1_dump 3 195.0
    MNLNA2DUMP 0.35 3 lna2_dump 5 204.6
} {
    set x2 [fet n $diode_x $yn 5 $l $nf]
    set yc [expr {$yn + 2.5}]
    rect m2 [expr {$diode_x + $l + 0.45}] [expr {$yc - 0.15}] [expr {$x2 + 0.6}] [expr {$yc + 0.15}]
    rect via1 [expr {$x2 + 0.35}] [expr {$yc - 0.1}] [expr {$x2 + 0.55}] [expr {$yc + 0.1}]
    rect m1 [expr {$x2 + 0.3}] [expr {$yc - 0.15}] [expr {$x2 + 0.6}] [expr {$yn + 5.48}]
    rect m1 [expr {$x2 - 0.5}] [expr {$yn + 5.22}] [expr {$x2 + 0.6}] [expr {$yn + 5.48}]
    rect m1 $diode_x -27.7 [expr {$diode_x + 0.4}] [expr {$yn - 0.6}]
    stack $riser [expr {$yc - 0.2}] [expr {$riser + 0.4}] [expr {$yc + 0.2}] 2 4
    set y [band_y $line]
    rect m4 $riser [expr {$yc - 0.15}] [expr {$riser + 0.4}] [expr {$y + 0.4}]
    rect via3 [expr {$riser + 0.1}] [expr {$y + 0.1}] [expr {$riser + 0.3}] [expr {$y + 0.3}]
    set diode_x [expr {$x2 + 1.6}]
}
tap psc 156.6 -28.3 [expr {$diode_x - 0.6}] -27.7

# comparator inputs: rppd units in guard rings, R_ref and R_rep interdigitated with a dummy at each end
# 1 x 19.4 um units (5.1 kohm) and 1 x 76.7 um kickback resistors, as in the schematic
set unit [magic::gencell_makecell sg13g2::rppd w 1 l 19.4 bar 0 doports 0]
set long [magic::gencell_makecell sg13g2::rppd w 1 l 76.7 bar 0 doports 0]
load trim_mirror
set order {dummy ref1 rep rep ref2 ref3 rep rep ref4 ref5 rep dummy rirep riref}
set head_top -21.21
set head_low -41.09
set i 0
foreach name $order {
    set cx [expr {45.6 + 3.04 * $i}]
    set rx($i) $cx
    if {$name in {rirep riref}} {
        place $long $cx -59.8
        set low -98.39
    } else {
        place $unit $cx -31.15
        set low $head_low
    }
    # heads on vss go to their own ring
    set ends {}
    if {$name eq "dummy"} { set ends [list $head_top $low] }
    if {$name in {rep ref5}} { set ends [list $low] }
    foreach yh $ends {
        rect m1 [expr {$cx + 0.48}] [expr {$yh - 0.14}] [expr {$cx + 0.98}] [expr {$yh + 0.14}]
    }
    incr i
}
rect m1 44.46 -33.1 [expr {$rx(13) + 1.14}] -32.6
proc head_via {cx y} {
    rect via2 [expr {$cx - 0.3}] [expr {$y - 0.15}] [expr {$cx + 0.3}] [expr {$y + 0.15}]
}
# series chain of R_ref, ref1 and ref3 below on metal3, ref2 and ref4 above on metal2
foreach {a b} {1 4 5 8} {
    head_via $rx($a) $head_low
    head_via $rx($b) $head_low
    rect m3 [expr {$rx($a) - 0.4}] [expr {$head_low - 0.2}] [expr {$rx($b) + 0.4}] [expr {$head_low + 0.2}]
}
foreach {a b} {4 5 8 9} {
    rect m2 $rx($a) [expr {$head_top - 0.18}] $rx($b) [expr {$head_top + 0.18}]
}
# rep_node across the R_rep tops and Rirep, ref_node from Rref1 and Riref down to its line
foreach i {2 3 6 7 10 12} {
    head_via $rx($i) $head_top
}
rect m3 [expr {$rx(2) - 0.4}] [expr {$head_top - 0.2}] [expr {$rx(12) + 0.4}] [expr {$head_top + 0.2}]
rect via3 [expr {$rx(2) + 0.1}] [expr {$head_top - 0.1}] [expr {$rx(2) + 0.3}] [expr {$head_top + 0.1}]
rect m4 $rx(2) -26.4 [expr {$rx(2) + 0.4}] [expr {$head_top + 0.2}]
foreach i {1 13} {
    head_via $rx($i) $head_top
    rect m3 [expr {$rx($i) - 0.4}] -27.2 [expr {$rx($i) + 0.4}] [expr {$head_top + 0.2}]
}

# filter capacitors, 25 um on the resistor nodes and 18 um on the comparator inputs
# top plates on the nodes, bottom plates on vss
set big [magic::gencell_makecell sg13g2::cap_cmim w 25 l 25 doports 0]
set small [magic::gencell_makecell sg13g2::cap_cmim w 18 l 18 doports 0]
load trim_mirror
place $big 110.0 -35.0
place $big 140.0 -35.0
place $small 106.0 -66.0
place $small 131.0 -66.0
rect m5 100.0 -56.5 104.0 -47.0
rect m5 127.0 -56.5 131.0 -47.0
rect m5 123.0 -40.0 127.0 -36.0
# Crep to rep_node, Cref to ref_node
stack 93.2 -27.7 95.2 -25.7 4 6
rect m6 92.7 -28.2 98.5 -25.2
stack 154.2 -41.0 156.2 -39.0 3 6
rect m6 151.5 -41.5 156.7 -38.5
rect m3 155.0 -41.0 155.4 -26.8
# vss: rings, the spine and the diode ties to the capacitor bottom plates
stack 91.0 -30.3 91.6 -29.7 1 5
rect m1 [expr {$rx(13) + 0.98}] -30.3 91.6 -29.7
rect m5 90.9 -30.4 97.0 -29.6
stack 157.2 -28.3 157.8 -27.7 1 5
rect m5 153.0 -28.4 157.9 -27.6
pin vss m1 $logic_x -28.3 [expr {$logic_x + 1.0}] -27.7
# vref: Riref down to Ciref, vrep: Rirep down and across to Cirep
set low_head -98.39
stack 92.5 -67.0 94.5 -65.0 4 6
rect m6 92.0 -67.5 98.0 -64.5
head_via $rx(13) $low_head
stack [expr {$rx(13) - 0.1}] [expr {$low_head - 0.1}] [expr {$rx(13) + 0.1}] [expr {$low_head + 0.1}] 3 4
rect m4 [expr {$rx(13) - 0.2}] [expr {$low_head - 0.2}] 93.7 [expr {$low_head + 0.2}]
rect m4 93.3 [expr {$low_head - 0.2}] 93.7 -65.0
pin vref m4 93.3 -80.0 93.7 -79.0
stack 130.5 -79.5 132.5 -77.5 4 6
rect m6 130.0 -80.0 134.0 -74.0
head_via $rx(12) $low_head
rect m3 [expr {$rx(12) - 0.4}] -101.7 [expr {$rx(12) + 0.4}] [expr {$low_head + 0.2}]
rect m3 [expr {$rx(12) - 0.4}] -101.7 132.2 -101.3
rect via3 131.7 -101.6 131.9 -101.4
rect m4 131.6 -101.7 132.0 -77.5
pin vrep m4 131.6 -90.0 132.0 -89.0

pin vdd m2 $left $rail_top $right [expr {$rail_top + 1.4}]
pin pcas m2 [bus_x left 0] [band_y 7] [expr {[bus_x left 0] + 0.4}] [expr {[band_y 7] + 1.0}]
pin pbias m2 $pbias_x [band_y 0] [expr {$pbias_x + 0.6}] [expr {[band_y 0] + 1.0}]
foreach net {ilna1 ilna2 icas} {
    set y [band_y [lsearch $tracks $net]]
    pin $net m3 [expr {$right - 1.0}] $y $right [expr {$y + 0.4}]
}

select top cell
gds write trim_mirror.magic.gds
quit -noprompt
