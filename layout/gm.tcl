# Layout of the RF transconductor

# Pair units, each one device (W is the total over the fingers)
set unit_w 72
set unit_l 0.3
set unit_nf 6
set unit_count 4

# Resistors, each {W L}
set degeneration {10 0.9}
set gate_bias {0.5 20}

# Fingers of a dummy at a row's end
set dummy_nf 2

# Wiring rules of the block, in um
set row_gap 0.8
set column_pitch 0.8
set resistor_gap 1.2

source [file join [file dirname [info script]] common.tcl]

# Resistor helpers

# Make one rppd per size, and note its poly and heads
proc resistor {w l} {
    global resistors
    set key "$w $l"
    if {![info exists resistors($key)]} {
        lassign [generate rppd w $w l $l bar 0] name text scale

        # Take the Metal2 of each head
        set heads [dict create]
        foreach {- body} [regexp -all -inline {<< metal2 >>\n((?:rect [^\n]*\n)*)} $text] {
            foreach {- x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $body] {
                lassign [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}] x1 y1 x2 y2
                set side [expr {$y1 + $y2 > 0 ? "top" : "bottom"}]
                if {[dict exists $heads $side]} {
                    lassign [dict get $heads $side] a b c d
                    set x1 [expr {min($a, $x1)}]
                    set y1 [expr {min($b, $y1)}]
                    set x2 [expr {max($c, $x2)}]
                    set y2 [expr {max($d, $y2)}]
                }
                dict set heads $side [list $x1 $y1 $x2 $y2]
            }
        }
        lassign [cellname property $name FIXED_BBOX] x1 y1 x2 y2
        set resistors($key) [dict create cell $name heads $heads half_x $x2 half_y $y2 \
            poly [extent $text $scale {poly ppolyres polycont}]]
    }
    return $resistors($key)
}

# Place a resistor with its centre at (x, y), and give its heads
proc place_resistor {name size x y} {
    set def [resistor {*}$size]
    box values 0 0 0 0
    getcell [dict get $def cell] child 0 0 parent [um $x] [um $y]
    identify $name
    lassign [dict get $def poly] x1 y1 x2 y2
    extblock [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    set heads [dict create]
    dict for {side head} [dict get $def heads] {
        lassign $head x1 y1 x2 y2
        dict set heads $side [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $heads
}

# Take a resistor head up to a trunk through a row of vias
proc tap_head {net head layer level {count 0}} {
    lassign $head x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$count < 1} {
        set count [expr {max(1, int(($x2 - $x1 - 0.4) / 1.0) + 1)}]
    }
    set places {}
    if {$count == 1} {
        lappend places [expr {($x1 + $x2) / 2.0}]
    } else {
        set step [expr {($x2 - $x1 - 0.4) / ($count - 1)}]
        for {set k 0} {$k < $count} {incr k} {
            lappend places [expr {$x1 + 0.2 + $k * $step}]
        }
    }
    foreach x $places {
        via via2 $x $y
    }

    # Grow a small head's Metal2 for the area rule
    if {($x2 - $x1) * ($y2 - $y1) < 0.16} {
        set x [expr {($x1 + $x2) / 2.0}]
        rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    if {$count == 1} {
        vertical $net [lindex $places 0] $y $level
    } else {
        wire3 $net [expr {[lindex $places 0] - 0.145}] [expr {$y - 0.1}] \
            [expr {[lindex $places end] + 0.145}] [expr {$y + 0.1}]
        if {abs($level - $y) > 1e-6} {
            error "a $net head with $count vias must lie on its trunk"
        }
    }
    foreach x $places {
        land $net $layer $level $x
    }
}

# Give the other side's name of a net
proc partner {net} {
    return [dict get {gdp gdn gdn gdp rfp rfn rfn rfp sp sn sn sp} $net]
}

begin gm

# Arrange the pair units in two rows, the second with the sides exchanged
# Units are placed in pairs mirrored about the centre line, p and n taking
# the left in turn, so both sides share one centroid in x and in y.
set unit [list $unit_w $unit_l $unit_nf]
proc pair_unit {side} {
    global unit seen
    return [list xm$side[incr seen($side)] sg13_lv_nmos $unit gd$side rf$side s$side vss]
}
set rows {}
foreach swap {0 1} {
    set left {}
    set right {}
    set turn $swap
    for {set k 0} {$k < $unit_count / 2} {incr k} {
        lassign [expr {[incr turn] % 2 ? "p n" : "n p"}] first second
        set left [linsert $left 0 [pair_unit $first]]
        lappend right [pair_unit $second]
    }
    lappend rows [flank dummy$swap [concat $left $right] $dummy_nf]
}

# Find the heights of the rows and of the top of the block
set unit_def [device sg13_lv_nmos $unit 0]
dict with geometry($unit_def) {
    set unit_height [expr {$high - $low}]
    set unit_half [expr {$unit_height / 2.0}]
    set gate_reach [expr {$bar + 0.6}]
}
set base0 0.0
set base1 [expr {$base0 + $row_gap}]
set mid0 [expr {$base0 - $unit_half}]
set mid1 [expr {$base1 + $unit_half}]
set top [expr {$mid1 + $gate_reach + 1.0}]

# Give the trunks of each row, measured from the finger middle toward the gates
# The drains lie toward the gap between the rows, the sources and gates
# toward the row's gates. The second row takes the other side's levels, so
# each side's trunks see the same surroundings over the pair of rows.
set offsets {gdp -3.0 gdn -4.2 sp 2.5 sn 3.7 rfp 4.9 rfn 5.6}
foreach index {0 1} mid [list $mid0 $mid1] orient {-1 1} {
    set trunk [dict create]
    dict for {net offset} $offsets {
        if {$index == 1} {
            set net [partner $net]
        }
        dict set trunk $net [list metal4 [expr {$mid + $orient * $offset}]]
    }
    set row_trunk($index) $trunk
}

# Put the drain pins on stubs at the top edge
# A pin is labelled on its net's first trunk, so these are noted before the rows'.
set unit_row_width [expr {2 * [dict get $geometry($unit_def) half_x] * $unit_count}]
set dummy_def [device sg13_lv_nmos [list [expr {$unit_w * $dummy_nf / $unit_nf}] $unit_l $dummy_nf] 0]
set row_half [expr {$unit_row_width / 2.0 + 2 * [dict get $geometry($dummy_def) half_x]}]
set column(sp) [expr {-$row_half - $column_pitch}]
set column(gdp) [expr {$column(sp) - $column_pitch}]
set column(rfp) [expr {$column(gdp) - $column_pitch}]
foreach net {gdp gdn} sign {1 -1} {
    land $net metal4 $top [expr {$sign * $column(gdp)}]
}

# Place the gate bias resistors beside the rows, their lower heads toward the input pins
set bias_def [resistor {*}$gate_bias]
set bias_x [expr {$column(rfp) - $column_pitch - [dict get $bias_def half_x]}]
set input_level [expr {min([lindex [dict get $row_trunk(0) rfp] 1], [lindex [dict get $row_trunk(0) rfn] 1]) - 0.7}]
lassign [dict get $bias_def heads bottom] - y1 - y2
set bias_y [expr {$input_level - ($y1 + $y2) / 2.0}]
foreach net {rfp rfn} name {xrbp xrbn} sign {1 -1} {
    set heads [place_resistor $name $gate_bias [expr {$sign * $bias_x}] $bias_y]
    tap_head $net [dict get $heads bottom] metal4 $input_level 1
    lassign [dict get $heads top] - y1 - y2
    set bias_top [expr {($y1 + $y2) / 2.0}]
    tap_head vbias [dict get $heads top] metal5 $bias_top 1
}

# Place the pair rows, gate wires outward
foreach index {0 1} base [list $base0 $base1] orient {-1 1} {
    row [lindex $rows $index] center 0 $base $orient $row_trunk($index)
}

# Place the degeneration resistors under the rows, sources on their upper heads
set degeneration_def [resistor {*}$degeneration]
set degeneration_x [expr {[dict get $degeneration_def half_x] + $resistor_gap / 2.0}]
set degeneration_y [expr {$mid0 - $gate_reach - $resistor_gap - [dict get $degeneration_def half_y]}]
foreach net {sp sn} name {xrsp xrsn} sign {-1 1} {
    set heads [place_resistor $name $degeneration [expr {$sign * $degeneration_x}] $degeneration_y]
    lassign [dict get $heads top] - y1 - y2
    tap_head $net [dict get $heads top] metal4 [expr {($y1 + $y2) / 2.0}]
    lassign [dict get $heads bottom] - y1 - y2
    set tail_level [expr {($y1 + $y2) / 2.0}]
    tap_head tail [dict get $heads bottom] metal4 $tail_level
}

# Join each net's trunks with a column beside the rows, the n side mirroring the p side
foreach net {sp gdp rfp} {
    foreach name [list $net [partner $net]] sign {1 -1} {
        set x [expr {$sign * $column($net)}]
        set levels [lmap key [dict keys $trunks] {
            expr {[lindex $key 0] eq $name ? [lindex $key 2] : [continue]}
        }]
        set low [tcl::mathfunc::min {*}$levels]
        set high [tcl::mathfunc::max {*}$levels]
        if {![clear $name $x $low $high]} {
            error "no clear column for $name at $x um"
        }
        vertical $name $x $low $high
        foreach level [lsort -unique -real $levels] {
            land $name metal4 $level $x
        }
    }
}

# Draw the trunks, and the Metal4 pads under the Metal5 ones
draw_trunks

# Label the ports in the schematic's order, and write the layout
finish gm {rfp rfn gdp gdn tail vbias vss}
