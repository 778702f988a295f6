# Layout of the bias block

# Replica and copy of iref, each {W L fingers}, with their source resistors {W L}
set replica {12 0.3 1}
set source_resistor {1 5.35}

# Sink reference pair and sink diode
# Two fingers share each drain strip, so fingers of 2 um give the pair's 20
# and 28 um as 5 and 7 drain strips, interleaved in one diffusion. The
# schematic's fingers are 4 um, and LVS merges the parallel fingers.
set pair_finger 2
set pair_l 1
set pair_order {sd pd sd pd sd sd pd sd pd sd pd sd}
set sink_diode {45 1.5 3}

# Filter and divider resistors {W L}, the divider's in equal series segments
set filter_resistor {0.5 20}
set sink_gate_resistor {2 4}
set divider_resistor {0.5 78}
set divider_segments 4

# Capacitors, square sides
set filter_cap 20
set vcm_cap 26

# Wiring rules of the block, in um
set device_gap 1.2
set cell_gap 1.5
set cap_gap 3.0

source [file join [file dirname [info script]] common.tcl]

# Helpers of the bias block

# Make each rppd array once
# The generator's snake fails DRC at its far contact, so long resistors are
# drawn as straight segments in series.
proc resistor {w l count} {
    global resistors res_geometry
    set key "$w $l $count"
    if {![info exists resistors($key)]} {
        lassign [generate rppd w $w l $l nx $count bar 0 vias 0] name text scale
        set segments {}
        foreach {match x y} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ R1\S*} $text] {
            lappend segments [expr {$x * $scale}]
            set top [expr {$y * $scale}]
        }
        set poly [extent $text $scale {poly ppolyres polycont}]
        lassign [cellname property $name FIXED_BBOX] - - ring_x ring_y
        set resistors($key) $name
        set res_geometry($name) [dict create segments [lsort -real $segments] top $top \
            ring_x $ring_x ring_y $ring_y poly $poly]
    }
    return $resistors($key)
}

# Place a resistor array
# It is placed by its ring's left and bottom centre lines. The result holds
# the x of each segment, the y of the top and bottom contacts, and the
# ring's centre lines.
proc place_resistor {name def left base} {
    global res_geometry
    dict with res_geometry($def) {}
    set x [expr {$left + $ring_x}]
    set y [expr {$base + $ring_y}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    lassign $poly x1 y1 x2 y2
    extblock [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    set cell [dict create xs [lmap at $segments {expr {$x + $at}}] \
        top [expr {$y + $top}] bottom [expr {$y - $top}] \
        left $left right [expr {$x + $ring_x}] high [expr {$y + $ring_y}]]
    foreach at [dict get $cell xs] {
        contact $at [dict get $cell top]
        contact $at [dict get $cell bottom]
    }
    return $cell
}

# Widen a contact for a via
proc contact {x y} {
    rect metal1 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
}

# Join two contacts
proc jumper {x1 x2 y} {
    rect metal1 [expr {min($x1, $x2) - 0.23}] [expr {$y - 0.15}] \
        [expr {max($x1, $x2) + 0.23}] [expr {$y + 0.15}]
}

# Tie the end dummies to the ring
proc tie_dummies {cell} {
    set xs [dict get $cell xs]
    foreach at [list [lindex $xs 0] [lindex $xs end]] edge [list [dict get $cell left] [dict get $cell right]] {
        foreach y [list [dict get $cell top] [dict get $cell bottom]] {
            rect metal1 [expr {min($at, $edge) - 0.08}] [expr {$y - 0.15}] \
                [expr {max($at, $edge) + 0.08}] [expr {$y + 0.15}]
        }
    }
}

# Take a contact up to its trunk
# Given a place, the wire first steps aside to it on Metal2.
proc up {net x y trunk {aside ""}} {
    via via1 $x $y
    if {$aside eq ""} {
        rect metal2 [expr {$x - 0.145}] [expr {$y - 0.25}] [expr {$x + 0.145}] [expr {$y + 0.25}]
    } else {
        rect metal2 [expr {min($x, $aside) - 0.145}] [expr {$y - 0.1}] \
            [expr {max($x, $aside) + 0.145}] [expr {$y + 0.1}]
        set x $aside
    }
    if {![clear $net $x $y [lindex [dict get $trunk $net] 1]]} {
        error "no clear place for a $net wire at $x um"
    }
    rise $net $x $y [dict get $trunk $net]
}

# Wire a lone resistor
# The top contact rises straight, the bottom one steps out on the given
# side, and the ring is tied to vss at the top corner of the other side.
proc lone_resistor {cell top_net bottom_net side trunk} {
    set at [lindex [dict get $cell xs] 0]
    set out [expr {$side eq "left" ? [dict get $cell left] - 0.45 : [dict get $cell right] + 0.45}]
    set corner [dict get $cell [expr {$side eq "left" ? "right" : "left"}]]
    set high [dict get $cell high]
    up $top_net $at [dict get $cell top] $trunk
    up $bottom_net $at [dict get $cell bottom] $trunk $out
    rect metal1 [expr {$corner - 0.15}] [expr {$high - 0.15}] [expr {$corner + 0.15}] [expr {$high + 0.15}]
    up vss $corner $high $trunk
}

# Place an interleaved pair
# The odd strips are the drains, named in order from the left, and the even
# strips are the sources, which are the body and are strapped out to the
# ring. The gate leaves toward the channel, as in a row.
proc interleave {name type size order gate x base orient trunk} {
    global geometry
    set def [device $type $size 0]
    dict with geometry($def) {}
    set origin [expr {$base - ($orient > 0 ? $low : $high)}]
    box values 0 0 0 0
    getcell $def child 0 0 parent [um $x] [um $origin]
    identify $name

    # Strap sources, then each drain net
    set mid [expr {$origin + $middle}]
    set offset [expr {min(0.9, max(0.25, $finger / 2.0 - 0.55))}]
    set xs [lmap at $strips {expr {$x + $at}}]
    set sources {}
    for {set k 0} {$k <= $nf} {incr k 2} {
        lappend sources [lindex $xs $k]
    }
    strap $sources [expr {$mid + $orient * $offset}] 1 \
        [expr {$x - $half_x - 0.1}] [expr {$x + $half_x + 0.1}] $orient
    set level $mid
    foreach net [lsort -unique $order] {
        set drains {}
        foreach k [lsearch -all $order $net] {
            lappend drains [lindex $xs [expr {2 * $k + 1}]]
        }
        strap $drains $level 0 0 0 $orient

        # Take the drains up
        lassign [dict get $trunk $net] layer target
        set places [lmap pair [lsort -real -index 1 [lmap at $drains {list $at [expr {abs($at - $x)}]}]] {lindex $pair 0}]
        set at [pick $net $places $level $target]
        via via2 $at $level
        vertical $net $at $level $target
        land $net $layer $target $at
        set level [expr {$level - $orient * $offset}]
    }

    # Take the gate up
    set gate_y [expr {$mid + $orient * $bar}]
    set rise_y [expr {$gate_y + $orient * 0.2}]
    set places {}
    for {set k 0} {$k < $nf} {incr k} {
        set at [expr {[lindex $xs $k] + 0.5 * $pitch}]
        lappend places [list $at [expr {abs($at - $x)}]]
    }
    set places [lmap pair [lsort -real -index 1 $places] {lindex $pair 0}]
    set gate_x [pick $gate $places $rise_y [lindex [dict get $trunk $gate] 1]]
    rect metal1 [expr {$gate_x - 0.145}] [expr {$gate_y - 0.105}] \
        [expr {$gate_x + 0.145}] [expr {$gate_y + 0.105}]
    via via1 $gate_x $gate_y
    rect metal2 [expr {$gate_x - 0.145}] [expr {$gate_y - $orient * 0.105}] \
        [expr {$gate_x + 0.145}] [expr {$gate_y + $orient * 0.395}]
    rise $gate $gate_x $rise_y [dict get $trunk $gate]
    return [list [expr {$x - $half_x}] [expr {$x + $half_x}]]
}

# Run a column up from a trunk
# The column keeps clear of its own net's wires too, whose vias would
# otherwise land too close on the trunk.
proc column {net places y trunk} {
    lassign [dict get $trunk $net] layer level
    set at [pick "$net column" $places $level $y]
    vertical $net $at $level $y
    land $net $layer $level $at
    return $at
}

begin bias

# Make the resistor arrays
lassign $divider_resistor divider_w divider_l
set divider_def [resistor $divider_w [expr {$divider_l / double($divider_segments)}] \
    [expr {2 * $divider_segments + 2}]]
set filter_def [resistor {*}$filter_resistor 1]
set source_def [resistor {*}$source_resistor 4]
set sink_gate_def [resistor {*}$sink_gate_resistor 1]

# List the NMOS row
set nmos_row [concat \
    [flank replica_dummy [list \
        [list xmr sg13_lv_nmos $replica sr iref iref vss] \
        [list xmc sg13_lv_nmos $replica sc iref pd vss]] [lindex $replica 2]] \
    [flank diode_dummy [list [list xsd sg13_lv_nmos $sink_diode sd sd vss vss]] 1]]

# Give every net a track
set tier_height 0
foreach def [list $divider_def $filter_def $source_def $sink_gate_def] {
    set tier_height [expr {max($tier_height, 2 * [dict get $res_geometry($def) ring_y])}]
}
foreach unit $nmos_row {
    dict with geometry([device [lindex $unit 1] [lindex $unit 2] 1]) {
        set tier_height [expr {max($tier_height, $high - $low)}]
    }
}
set trunk [dict create]
set level [expr {$tier_height + $channel_margin}]
foreach net {sr sc iref vsink ifp ifn vbias vss vcm sd pd vdd} {
    dict set trunk $net [list metal4 $level]
    set level [expr {$level + $track_pitch}]
}
set channel_top [expr {$level - $track_pitch}]

# Centre the resistors' rings on the line that joins the NMOS rings
# That line runs 15 nm under the row's edge, and a ring off it would leave a
# sliver of Metal1 under the minimum width.
set ring_base -0.015

# Place the divider
# Its two resistors' segments share one centroid. The order is a dummy, half
# of xrcp, all of xrcn, the other half of xrcp and a dummy. Each resistor
# runs down and up in turn, so both of its ends are at the top, and xrcp's
# halves are joined on Metal3 over xrcn.
if {$divider_segments % 4} {
    error "divider_segments must be a multiple of 4, to join xrcp's halves at the top"
}
set divider [place_resistor xdivider $divider_def 0 $ring_base]
set xs [dict get $divider xs]
set top [dict get $divider top]
set bottom [dict get $divider bottom]
set half [expr {$divider_segments / 2}]
set p_segments [concat [lrange $xs 1 $half] [lrange $xs end-$half end-1]]
set n_segments [lrange $xs [expr {$half + 1}] end-[expr {$half + 1}]]
foreach segments [list $p_segments $n_segments] start {ifp ifn} {
    for {set k 0} {$k < $divider_segments - 1} {incr k} {
        set x1 [lindex $segments $k]
        set x2 [lindex $segments [expr {$k + 1}]]
        if {$k % 2 == 0} {
            jumper $x1 $x2 $bottom
        } elseif {abs($x2 - $x1) < 1.5} {
            jumper $x1 $x2 $top
        } else {
            set y [expr {$top - 1.0}]
            foreach at [list $x1 $x2] {
                via via1 $at $top
                rect metal2 [expr {$at - 0.145}] [expr {$top - 0.25}] [expr {$at + 0.145}] [expr {$top + 0.25}]
                via via2 $at $top
                wire3 ${start}_middle [expr {$at - 0.1}] [expr {$y - 0.1}] [expr {$at + 0.1}] [expr {$top + 0.145}]
            }
            wire3 ${start}_middle [expr {$x1 - 0.1}] [expr {$y - 0.1}] [expr {$x2 + 0.1}] [expr {$y + 0.1}]
        }
    }
    up $start [lindex $segments 0] $top $trunk
    up vcm [lindex $segments end] $top $trunk
}
tie_dummies $divider
up vss [lindex $xs 0] $top $trunk

# Place the bias filter resistor
set filter [place_resistor xrf $filter_def [expr {[dict get $divider right] + $cell_gap}] $ring_base]
lone_resistor $filter iref vbias left $trunk

# Place the source resistors
set sources [place_resistor xsource $source_def [expr {[dict get $filter right] + $cell_gap}] $ring_base]
set xs [dict get $sources xs]
tie_dummies $sources
jumper [lindex $xs 0] [lindex $xs end] [dict get $sources bottom]
up sr [lindex $xs 1] [dict get $sources top] $trunk
up sc [lindex $xs 2] [dict get $sources top] $trunk
up vss [lindex $xs 0] [dict get $sources top] $trunk

# Place the NMOS row
# Its end units' wires step 0.35 um out past their rings.
set x [expr {[dict get $sources right] + $cell_gap + 0.35}]
lassign [row $nmos_row left $x 0 1 $trunk $device_gap] - nmos_right

# Place the sink gate filter
set sink_gate [place_resistor xrs $sink_gate_def [expr {$nmos_right + 0.35 + $cell_gap}] $ring_base]
lone_resistor $sink_gate sd vsink right $trunk
set center [expr {[dict get $sink_gate right] / 2.0}]

# Place the PMOS pair and dummies
set pair_nf [expr {2 * [llength $pair_order]}]
set pair_size [list [expr {$pair_finger * $pair_nf}] $pair_l $pair_nf]
dict with geometry([device sg13_lv_pmos $pair_size 0]) {
    set pmos_base [expr {$channel_top + $channel_margin + $high - $low}]
}
lassign [interleave xpair sg13_lv_pmos $pair_size $pair_order pd $center $pmos_base -1 $trunk] pair_left pair_right
set dummy [list [expr {2 * $pair_finger}] $pair_l 2]
lassign [row [list [list xpair_dummy_left sg13_lv_pmos $dummy vdd vdd vdd vdd]] \
    right $pair_left $pmos_base -1 $trunk] pmos_left
lassign [row [list [list xpair_dummy_right sg13_lv_pmos $dummy vdd vdd vdd vdd]] \
    left $pair_right $pmos_base -1 $trunk] - pmos_right

# Place the capacitors
# Each bottom plate reaches 0.6 um past its capacitor on every side.
set cap_bottom [expr {$pmos_base + $cap_gap}]
set vcm_plate [expr {$vcm_cap + 1.2}]
set filter_plate [expr {$filter_cap + 1.2}]
set vcm_left [expr {$center - ($vcm_plate + $cap_gap + $filter_plate) / 2.0}]
set filter_left [expr {$vcm_left + $vcm_plate + $cap_gap}]
foreach name {xccm xcf} corner [list $vcm_left $filter_left] side [list $vcm_cap $filter_cap] {
    box values [um $corner] [um $cap_bottom] [um $corner] [um $cap_bottom]
    magic::gencell sg13g2::cap_cmim $name w $side l $side
}

# Run the plates down
# The columns pass beside the pair. A bottom plate is reached from under it,
# and a top plate over a pad under its capacitor.
set pad_y [expr {$cap_bottom - 1.6}]
set plate_y [expr {$cap_bottom + 1.0}]
set left_places {}
set right_places {}
for {set k 0} {$k < 10} {incr k} {
    lappend left_places [expr {$pmos_left - 0.6 - 0.3 * $k}]
    lappend right_places [expr {$pmos_right + 0.6 + 0.3 * $k}]
}
bottom_plate [column vdd [lmap at $left_places {expr {$at - 1.2}}] $plate_y $trunk] $plate_y
top_plate [column vcm $left_places $pad_y $trunk] $pad_y [expr {$cap_bottom + 4.0}]
bottom_plate [column vss [lmap at $right_places {expr {$at + 1.2}}] $plate_y $trunk] $plate_y
top_plate [column vbias $right_places $pad_y $trunk] $pad_y [expr {$cap_bottom + 4.0}]

# Draw the trunks
draw_trunks

# Label the ports and write the layout
finish bias {iref vbias vsink ifp ifn vcm vdd vss} {pd sd}
