# Layout of the mixer core

# Mirror units, each one device (W is the total over the fingers)
set unit_w 24
set unit_l 0.18
set unit_nf 8
set bypass_count 3
set fixed_count 1
set finger_count 4

# LO2 switches
set switch_w 40
set switch_l 0.13
set switch_nf 10

# Range switches and inverter, each {W L fingers}
set high_n {32 0.13 8}
set high_p {64 0.13 16}
set low_n {4 0.13 1}
set low_p {8 0.13 1}
set inverter_n {1 0.13 1}
set inverter_p {2 0.13 1}

# Low-range capacitance and its switch
set cap_side 50
set cap_switch {64 0.13 16}

# Fingers of a dummy at a row's end, except in the mirror rows, whose dummies are whole units
set dummy_nf 2

# Wiring rules of the core, in um
set row_gap 0.8
set range_gap 1.2
set cap_gap 3.0

source [file join [file dirname [info script]] common.tcl]

# Lay a pair of Metal3 columns from y1 to y2, mirrored about the centre line,
# at the first place outward from the wanted x that keeps clear on both sides
# Columns run long, so they keep a wide space to other nets' Metal3.
proc column_pair {net wanted y1 y2 {space 0.9}} {
    set mirrored [string map {ifp ifn bgp bgn cbp cbn fp fn} $net]
    for {set step 0} {$step < 400} {incr step} {
        set x [expr {$wanted - $step * 0.05}]
        if {[clear $net $x $y1 $y2 $space] && [clear $mirrored [expr {-$x}] $y1 $y2 $space]} {
            vertical $net $x $y1 $y2
            vertical $mirrored [expr {-$x}] $y1 $y2
            return $x
        }
    }
    error "no clear column pair for $net near $wanted um"
}

begin core

# Arrange the mirror units of both sides in two rows
# The first row holds as much of each role on the p side as on the n side,
# and the second row is the first with the sides exchanged, so both sides of
# every role share one centroid in x and in y. A role with an odd count a
# side has one unit split into halves, one in each row. Equal pieces are
# placed in pairs mirrored about the centre line, p and n taking the left in
# turn, which puts each centroid on that line. The output fingers are placed
# in the middle to keep fp and fn short, then the diode and the fixed and
# switchable bypass units. ifp and ifn reach every unit in any order.
if {$unit_nf % 2} {
    error "unit_nf must be even, to split a unit into halves"
}
set unit [list $unit_w $unit_l $unit_nf]
set half [list [expr {$unit_w / 2.0}] $unit_l [expr {$unit_nf / 2}]]
set pieces {}
foreach role {o d f b} count [list $finger_count 1 $fixed_count $bypass_count] {
    if {$count % 2} {
        lappend pieces [list $role $half]
    }
    for {set k 0} {$k < $count / 2} {incr k} {
        lappend pieces [list $role $unit]
    }
}
array set seen {}
proc mirror_unit {role side size} {
    global seen
    set if if$side
    switch $role {
        d {set nets [list $if $if vdd]}
        f {set nets [list $if vcm vdd]}
        b {set nets [list $if bg$side vdd]}
        o {set nets [list f$side $if vdd]}
    }
    return [list x$role$side[incr seen($role$side)] sg13_lv_pmos $size {*}$nets vdd]
}
set mirror_rows {}
foreach swap {0 1} {
    set left {}
    set right {}
    set turn $swap
    foreach piece $pieces {
        lassign $piece role size
        lassign [expr {[incr turn] % 2 ? "p n" : "n p"}] first second
        set left [linsert $left 0 [mirror_unit $role $first $size]]
        lappend right [mirror_unit $role $second $size]
    }
    lappend mirror_rows [flank mirror_dummy$swap [concat $left $right] $unit_nf]
}

# Order the LO2 switches by phase, one well for each finger
set switch [list $switch_w $switch_l $switch_nf]
set switches {}
foreach finger {p n} outputs {{bbip bbqn bbin bbqp} {bbin bbqp bbip bbqn}} {
    foreach phase {lo2ip lo2qn lo2in lo2qp} output $outputs {
        lappend switches [list xs$finger$phase sg13_lv_pmos $switch f$finger $phase $output f$finger]
    }
}
set switches [flank switch_dummy $switches $dummy_nf]

# List the range switches, cap switch and inverter, the n side mirroring the p side
set range_pmos [list \
    [list xhigh_pmos_p sg13_lv_pmos $high_p bgp hib vcm vdd] \
    [list xlow_pmos_p sg13_lv_pmos $low_p bgp hi ifp vdd]]
set range_nmos [list \
    [list xcap_switch_p sg13_lv_nmos $cap_switch cbp hib vss vss] \
    [list xhigh_nmos_p sg13_lv_nmos $high_n bgp hi vcm vss] \
    [list xlow_nmos_p sg13_lv_nmos $low_n bgp hib ifp vss]]
proc other_side {units} {
    lreverse [lmap unit $units {
        lassign $unit name type size inner gate outer body
        set map {ifp ifn bgp bgn cbp cbn}
        list [regsub {p$} $name n] $type $size [string map $map $inner] \
            $gate [string map $map $outer] $body
    }]
}
set pmos_row [flank range_pmos_dummy [concat $range_pmos \
    [list [list xinv_pmos sg13_lv_pmos $inverter_p hib hi vdd vdd]] [other_side $range_pmos]] $dummy_nf]
set nmos_row [flank range_nmos_dummy [concat $range_nmos \
    [list [list xinv_nmos sg13_lv_nmos $inverter_n hib hi vss vss]] [other_side $range_nmos]] $dummy_nf]

# Give the LO2 lines Metal4 and the outputs Metal5, below the switches
set trunk_s [dict create]
set level 0
foreach net {lo2qp bbqp lo2in bbin lo2qn bbqn lo2ip bbip} {
    dict set trunk_s $net [list [expr {[string match lo2* $net] ? "metal4" : "metal5"}] $level]
    set level [expr {$level + $track_pitch}]
}

# Place the LO2 switches with their gate wires down
set switch_def [device sg13_lv_pmos $switch 0]
set switch_height [expr {[dict get $geometry($switch_def) high] - [dict get $geometry($switch_def) low]}]
set switch_base [expr {$level - $track_pitch + $channel_margin + $switch_height}]
lassign [row $switches center 0 $switch_base -1 $trunk_s] switch_left switch_right - switch_spans
set fp_strap [dict get $straps fp]
set switch_rail [dict get $straps vdd]

# Place the two mirror rows, gate wires outward, with the finger nodes between them
# The trunks of a row sit over its units, measured from the finger middle
# outward. The second row has the sides exchanged, so each side's nets see
# the same surroundings over the pair of rows.
set unit_def [device sg13_lv_pmos $unit 0]
dict with geometry($unit_def) {
    set unit_height [expr {$high - $low}]
    set unit_below [expr {$middle - $low}]
    set unit_above [expr {$high - $middle}]
}
set outward [expr {$fixed_count > 0 ? 0.9 : 0}]
set base0 [expr {$switch_base + 1.8 + $outward + $unit_height}]
set base1 [expr {$base0 + $row_gap}]
set mid0 [expr {$base0 - $unit_above}]
set mid1 [expr {$base1 + $unit_below}]
set finger_level [expr {$base0 + $row_gap / 2.0}]
set mirror_trunks {ifp {metal5 -1.0} bgp {metal4 -0.3} bgn {metal4 0.9} ifn {metal5 1.8} vcm {metal4 2.7}}
foreach index {0 1} mid [list $mid0 $mid1] orient {-1 1} {
    set trunk [dict create fp [list metal4 [expr {$finger_level - 0.7}]] \
        fn [list metal4 [expr {$finger_level + 0.7}]]]
    dict for {net place} $mirror_trunks {
        if {$index == 0} {
            set net [string map {ifp ifn ifn ifp bgp bgn bgn bgp} $net]
        }
        lassign $place layer offset
        dict set trunk $net [list $layer [expr {$mid + $orient * $offset}]]
    }
    set mirror_trunk($index) $trunk
    set base [expr {$index ? $base1 : $base0}]
    lassign [row [lindex $mirror_rows $index] center 0 $base $orient $trunk] mirror_left mirror_right
    set mirror_strap($index) [dict get $straps vdd]
}
set mirror_top [expr {$base1 + $unit_height + $outward}]

# Place the range rows with their wires up, each under a channel of its own
# The n side's nets share each track with the p side's, on the other half.
proc range_trunks {level nets} {
    global track_pitch
    set trunk [dict create]
    foreach group $nets {
        set layer [expr {[llength $group] > 1 ? "metal5" : "metal4"}]
        foreach net $group {
            dict set trunk $net [list $layer $level]
        }
        set level [expr {$level + $track_pitch}]
    }
    return [list $trunk [expr {$level - $track_pitch}]]
}
proc row_height {units} {
    global geometry
    set height 0
    foreach unit $units {
        set def [device [lindex $unit 1] [lindex $unit 2] 1]
        set height [expr {max($height, [dict get $geometry($def) high] - [dict get $geometry($def) low])}]
    }
    return $height
}
set pmos_base [expr {$mirror_top + 0.8}]
lassign [range_trunks [expr {$pmos_base + [row_height $pmos_row] + $channel_margin}] \
    {hib {bgp bgn} hi {ifp ifn} vcm}] trunk_p level
set nmos_base [expr {$level + $channel_margin}]
lassign [range_trunks [expr {$nmos_base + [row_height $nmos_row] + $channel_margin}] \
    {hib {bgp bgn} hi {ifp ifn} vcm {cbp cbn}}] trunk_n level
lassign [row $pmos_row center 0 $pmos_base 1 $trunk_p $range_gap] pmos_left pmos_right
lassign [row $nmos_row center 0 $nmos_base 1 $trunk_n $range_gap] nmos_left nmos_right
set vss_strap [dict get $straps vss]

# Place the low-range capacitors above the rows
set cap_width [expr {$cap_side + 1.2}]
set cap_bottom [expr {$level + $cap_gap}]

# Join the rows with Metal3 columns beside the range rows, the n side mirroring the p side
proc stop {net trunk x} {
    lassign [dict get $trunk $net] layer level
    land $net $layer $level $x
}
proc level_of {net trunk} {
    return [lindex [dict get $trunk $net] 1]
}

# Give the lowest or highest level of a net and its other side's net over some trunks
proc reach {net trunks pick} {
    set mirrored [string map {ifp ifn bgp bgn cbp cbn fp fn} $net]
    set levels {}
    foreach trunk $trunks {
        foreach name [list $net $mirrored] {
            lappend levels [level_of $name $trunk]
        }
    }
    return [tcl::mathfunc::$pick {*}$levels]
}
set range_clear [expr {max(-$nmos_left, $nmos_right) + 0.6}]

set if_pad [expr {$cap_bottom - 2.0}]
set at [column_pair ifp [expr {-$range_clear}] [reach ifp [list $mirror_trunk(0)] min] $if_pad]
foreach side {p n} x [list $at [expr {-$at}]] {
    foreach trunk [list $mirror_trunk(0) $mirror_trunk(1) $trunk_p $trunk_n] {
        stop if$side $trunk $x
    }
    set if_column($side) $x
}

set at [column_pair bgp [expr {-$range_clear}] [reach bgp [list $mirror_trunk(0)] min] \
    [reach bgp [list $trunk_n] max]]
foreach side {p n} x [list $at [expr {-$at}]] {
    foreach trunk [list $mirror_trunk(0) $mirror_trunk(1) $trunk_p $trunk_n] {
        stop bg$side $trunk $x
    }
}

foreach net {hi hib vcm} {
    set low [level_of $net $trunk_p]
    set joined [list $trunk_p $trunk_n]
    if {$net eq "vcm" && $fixed_count > 0} {
        set low [level_of vcm $mirror_trunk(0)]
        set joined [list $mirror_trunk(0) $mirror_trunk(1) $trunk_p $trunk_n]
    }
    set at [column_pair $net [expr {-$range_clear}] $low [level_of $net $trunk_n]]
    foreach x [list $at [expr {-$at}]] {
        foreach trunk $joined {
            stop $net $trunk $x
        }
    }
}

set cb_high [expr {$cap_bottom + 1.0}]
set at [column_pair cbp [expr {-$range_clear}] [level_of cbp $trunk_n] $cb_high]
foreach side {p n} x [list $at [expr {-$at}]] {
    stop cb$side $trunk_n $x
    set cb_column($side) $x
}

# Drop each finger node to its switches' strap
lassign $fp_strap - strap_level strap_left strap_right
set at [column_pair fp [expr {($strap_left + $strap_right) / 2.0}] $strap_level \
    [reach fp [list $mirror_trunk(0)] max]]
foreach side {p n} x [list $at [expr {-$at}]] {
    via via2 $x $strap_level
    stop f$side $mirror_trunk(0) $x
}

# Tie the mirror rows' supplies and the LO2 switch row's dummies together
# The column rises over the mirror dummies, or outside them where the switch
# row is the wider, and Metal2 carries each strap over to it.
set dummy_x [expr {$mirror_left + [dict get $geometry($unit_def) half_x]}]
lassign [lindex $switch_spans 0] dummy_left dummy_right
set rail_x [expr {($dummy_left + $dummy_right) / 2.0}]
set levels [list [lindex $switch_rail 1] [lindex $mirror_strap(0) 1] [lindex $mirror_strap(1) 1]]
set at [column_pair vdd [expr {min($rail_x, $dummy_x)}] [lindex $levels 0] [lindex $levels 2]]
foreach sign {1 -1} {
    set x [expr {$sign * $at}]
    foreach level $levels strap [list $rail_x $dummy_x $dummy_x] {
        via via2 $x $level
        rect metal2 [expr {$x - $sign * 0.145}] [expr {$level - 0.1}] [expr {$sign * $strap}] [expr {$level + 0.1}]
    }
}
set level1 [lindex $levels 2]

# Tie the PMOS range row's ring from below
set ring_level [expr {$pmos_base - 0.015}]
set at [column_pair vdd [expr {$pmos_left - 0.6}] $level1 $ring_level]
if {$at < $pmos_left - 2.8} {
    error "no free place to tie the PMOS range row to vdd"
}
foreach x [list $at [expr {-$at}]] {
    via via2 $x $level1
    rect metal1 [expr {$x - 0.145}] [expr {$ring_level - 0.105}] [expr {$x + 0.145}] [expr {$ring_level + 0.105}]
    via via1 $x $ring_level
    rect metal2 [expr {$x - 0.145}] [expr {$ring_level - 0.25}] [expr {$x + 0.145}] [expr {$ring_level + 0.25}]
    via via2 $x $ring_level
}

# Draw the trunks, and the Metal4 pads under the Metal5 ones
draw_trunks

# Draw the capacitors, each over its bottom plate's column
set cap_left [expr {min(-$cap_width - 1.0, $cb_column(p) - 1.5)}]
foreach side {p n} corner [list $cap_left [expr {-$cap_left - $cap_width}]] {
    box values [um $corner] [um $cap_bottom] [um $corner] [um $cap_bottom]
    magic::gencell sg13g2::cap_cmim xcl$side w $cap_side l $cap_side lmax $cap_side wmax $cap_side
    select cell xcl$side
    lassign [box values] x1 y1 x2 y2

    # Tie the bottom plate to its column, and bring the IF node up to the top plate
    bottom_plate $cb_column($side) $cb_high
    top_plate $if_column($side) $if_pad [expr {$y1 + 4.0}]
}

# Label the ports in the schematic's order, then the probed inner nets, and write the layout
dict set straps vdd $mirror_strap(1)
dict set straps vss $vss_strap
finish core {ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss} {fp fn bgp bgn}
