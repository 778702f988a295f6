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

# Wiring rules, in um
set grid 0.005
set track_pitch 0.6
set channel_margin 0.7
set row_gap 0.8
set range_gap 1.2
set well_gap 3.0
set cap_gap 3.0

set out build/layout
file mkdir $out/cells

# Drawing helpers
proc um {value} {
    global grid
    return [format %.3fum [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Keep every piece of Metal3 with its net, so that later wires keep clear of it
set metal3 {}
proc wire3 {net x1 y1 x2 y2} {
    global metal3
    rect metal3 $x1 $y1 $x2 $y2
    lappend metal3 [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}] $net]
}

# Give the span of a vertical Metal3 wire between two via centres, long enough for the area rule
proc span {y1 y2} {
    set low [expr {min($y1, $y2) - 0.145}]
    set high [expr {max($y1, $y2) + 0.145}]
    if {$high - $low < 0.75} {
        set low [expr {($low + $high) / 2.0 - 0.375}]
        set high [expr {$low + 0.75}]
    }
    return [list $low $high]
}

proc vertical {net x y1 y2} {
    lassign [span $y1 $y2] low high
    wire3 $net [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
}

# Tell whether a vertical wire at x keeps its spacing to the Metal3 of other nets
proc clear {net x y1 y2 {space 0.21}} {
    global metal3
    lassign [span $y1 $y2] low high
    foreach shape $metal3 {
        lassign $shape a b c d other
        if {$other ne $net && $a < $x + 0.1 + $space && $c > $x - 0.1 - $space &&
                $b < $high + $space && $d > $low - $space} {
            return 0
        }
    }
    return 1
}

# Pick the first of the places whose wire keeps clear, or fail
proc pick {net places y1 y2} {
    foreach x $places {
        if {[clear $net $x $y1 $y2]} {
            return $x
        }
    }
    error "no clear place for a $net wire near [lindex $places 0] um"
}

# Note where a wire lands on a trunk, which is drawn once every landing is known
set trunks [dict create]
set pads [dict create]
proc land {net layer y x} {
    global trunks pads
    dict lappend trunks [list $net $layer $y] $x
    if {$layer eq "metal5"} {
        dict lappend pads $y $x
    }
    via via3 $x $y
}

# Make one generated device per size, and note its geometry
# Gates are contacted at both ends, because the generator's pSD falls short
# of a gate end that has no contact. The guard ring is contacted on its sides
# only, or on its bottom too where a row's rings are joined there. The
# generator's gtc draws the bottom ring contact and gbc the top one. Its own
# Metal2 is left off the fingers and gates, which are strapped here only
# where needed. It labels every strip but the last.
proc device {type size bottom} {
    global devices geometry out
    set size [lmap value $size {format %g $value}]
    lassign $size w l nf
    set key "$type $size $bottom"
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type probe w [expr {$w / double($nf)}] l $l nf $nf \
            guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 viagl 100 viagr 100 \
            gtc $bottom gbc 0
        select cell probe
        set name [instance list celldef probe]
        delete
        cellname filepath $name $out/cells
        writeall force $name
        set file [open $out/cells/$name.mag]
        set text [read $file]
        close $file
        set scale 0.01
        if {[regexp {magscale (\d+) (\d+)} $text -> up down]} {
            set scale [expr {0.01 * $up / $down}]
        }
        set strips {}
        foreach {match x y label} [regexp -all -inline \
                {rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $text] {
            if {[regexp {^[DS]\d*$} $label]} {
                lappend strips [expr {$x * $scale}]
                set middle [expr {$y * $scale}]
            } elseif {$label eq "G"} {
                set bar [expr {$y * $scale}]
            }
        }
        set strips [lsort -real $strips]
        while {[llength $strips] <= $nf} {
            lappend strips [expr {2 * [lindex $strips end] - [lindex $strips end-1]}]
        }
        lassign [cellname property $name FIXED_BBOX] x1 y1 x2 y2
        set devices($key) $name
        set geometry($name) [dict create finger [expr {$w / double($nf)}] nf $nf \
            strips $strips pitch [expr {[lindex $strips 1] - [lindex $strips 0]}] \
            half_x $x2 low $y1 high $y2 middle $middle bar [expr {$bar - $middle}]]
    }
    return $devices($key)
}

# Strap the strips of one net on Metal2, out to the guard ring when the net is the body
# A single strip gets a pad long enough for the area rule, grown in the given direction.
proc strap {strips y wide left right direction} {
    foreach x $strips {
        via via1 $x $y
    }
    if {$wide} {
        rect metal2 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
    } elseif {[llength $strips] == 1} {
        set x [lindex $strips 0]
        rect metal2 [expr {$x - 0.145}] [expr {$y - $direction * 0.1}] [expr {$x + 0.145}] [expr {$y + $direction * 0.4}]
    } else {
        rect metal2 [expr {[lindex $strips 0] - 0.145}] [expr {$y - 0.1}] \
            [expr {[lindex $strips end] + 0.145}] [expr {$y + 0.1}]
    }
}

# Take a wire from Metal2 at (x, y) up to its net's trunk
proc rise {net x y trunk} {
    lassign $trunk layer level
    via via2 $x $y
    vertical $net $x $y $level
    land $net $layer $level $x
}

# Place a row of devices and wire it to its trunks
# Each unit is {name type size inner gate outer bulk}: the inner net takes
# the odd strips, which are the fewer and lie away from the ring. Base is the
# y of the row's edge away from its channel, orient is 1 where the gate wires
# leave upward and -1 where they leave downward, and trunk maps a net to its
# {layer y}.
proc row {units align x base orient trunk {gap 0}} {
    global geometry well_gap straps
    set straps [dict create]
    set top [expr {$orient > 0}]
    set defs {}
    set width 0
    set bulk ""
    set height 0
    foreach unit $units {
        lassign $unit name type size inner gate outer body
        set def [device $type $size [expr {$gap > 0}]]
        lappend defs $def
        if {$bulk ne ""} {
            set width [expr {$width + ($body ne $bulk ? $well_gap : $gap)}]
        }
        set bulk $body
        dict with geometry($def) {}
        set width [expr {$width + 2 * $half_x}]
        set height [expr {max($height, $high - $low)}]
    }
    switch $align {
        left {set left $x}
        right {set left [expr {$x - $width}]}
        default {set left [expr {$x - $width / 2.0}]}
    }

    set cursor $left
    set bulk ""
    set spans {}
    foreach unit $units def $defs {
        lassign $unit name type size inner gate outer body
        dict with geometry($def) {}
        if {$bulk ne ""} {
            set cursor [expr {$cursor + ($body ne $bulk ? $well_gap : $gap)}]
        }
        set bulk $body
        set center [expr {$cursor + $half_x}]
        set cursor [expr {$cursor + 2 * $half_x}]
        set origin [expr {$base - ($top ? $low : $high)}]
        box values 0 0 0 0
        getcell $def child 0 0 parent [um $center] [um $origin]
        identify $name
        lappend spans [list [expr {$center - $half_x}] [expr {$center + $half_x}] \
            [expr {$origin + $low}] [expr {$origin + $high}] $body]

        # Strap the inner and outer strips
        set mid [expr {$origin + $middle}]
        set gate_y [expr {$mid + $orient * $bar}]
        set offset [expr {min(0.9, max(0.25, $finger / 2.0 - 0.55))}]
        set inner_y [expr {$mid - $orient * $offset}]
        set outer_y [expr {$mid + $orient * $offset}]
        set xs [lmap at $strips {expr {$center + $at}}]
        set odd {}
        set even {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend [expr {$k % 2 ? "odd" : "even"}] [lindex $xs $k]
        }
        set ring_left [expr {$center - $half_x - 0.1}]
        set ring_right [expr {$center + $half_x + 0.1}]
        strap $odd $inner_y [expr {$inner eq $body}] $ring_left $ring_right [expr {-$orient}]
        strap $even $outer_y [expr {$outer eq $body}] $ring_left $ring_right $orient
        foreach net [list $inner $outer] level [list $inner_y $outer_y] first [list [lindex $odd 0] [lindex $even 0]] {
            set from $ring_left
            set to $ring_right
            if {[dict exists $straps $net]} {
                lassign [dict get $straps $net] first - from to
                set from [expr {min($from, $ring_left)}]
                set to [expr {max($to, $ring_right)}]
            }
            dict set straps $net [list $first $level $from $to]
        }

        # Choose the riser places, near the middle and mirrored in rows with the gates below
        set inner_path {}
        set outer_path {}
        if {$nf > 2} {
            set middle_x [expr {$center - $orient * 0.5 * $pitch}]
            set order [lsort -real -index 1 [lmap at $xs {list $at [expr {abs($at - $middle_x)}]}]]
            set order [lmap pair $order {lindex $pair 0}]
            set odd_order [lmap at $order {expr {[lsearch -real $odd $at] >= 0 ? $at : [continue]}}]
            set even_order [lmap at $order {expr {[lsearch -real $even $at] >= 0 ? $at : [continue]}}]
            set fingers {}
            for {set k 0} {$k < $nf} {incr k} {
                set at [expr {[lindex $xs $k] + 0.5 * $pitch}]
                lappend fingers [list $at [expr {abs($at - $center - $orient * 0.5 * $pitch)}]]
            }
            set gate_places [lmap pair [lsort -real -index 1 $fingers] {lindex $pair 0}]
        } else {
            # Single and double fingers leave no room between the strips, so
            # their source and drain wires step out past the ring.
            set odd_order [list [lindex $odd 0]]
            set even_order [list [lindex $even 0]]
            set inner_path [list [lindex $odd 0] [expr {$center + $half_x + 0.35}]]
            set outer_path [list [lindex $even 0] [expr {$center - $half_x - 0.35}]]
            set gate_places [list $center]
        }

        # Take the source and drain to their trunks
        foreach net [list $inner $outer] level [list $inner_y $outer_y] \
                path [list $inner_path $outer_path] places [list $odd_order $even_order] {
            if {[dict exists $trunk $net]} {
                lassign [dict get $trunk $net] layer target
                if {[llength $path] > 1} {
                    lassign $path from to
                    if {![clear $net $to $level $target]} {
                        error "no clear place for a $net wire at $to um"
                    }
                    via via2 $from $level
                    set reach [expr {$to > $from ? -0.145 : 0.145}]
                    wire3 $net [expr {$from + $reach}] [expr {$level - 0.1}] \
                        [expr {$to - $reach}] [expr {$level + 0.1}]
                    set at $to
                } else {
                    set at [pick $net $places $level $target]
                    via via2 $at $level
                }
                vertical $net $at $level $target
                land $net $layer $target $at
            }
        }

        # Take the gate up from its bar, and fill out the far bar of a narrow device for the area rule
        set rise_y [expr {$gate_y + $orient * 0.2}]
        if {[dict exists $trunk $gate]} {
            set gate_x [pick $gate $gate_places $rise_y [lindex [dict get $trunk $gate] 1]]
        } else {
            set gate_x [lindex $gate_places 0]
        }
        rect metal1 [expr {$gate_x - 0.145}] [expr {$gate_y - 0.105}] \
            [expr {$gate_x + 0.145}] [expr {$gate_y + 0.105}]
        if {$nf <= 2} {
            set far_y [expr {$mid - $orient * $bar}]
            rect metal1 [expr {$center - 0.255}] [expr {$far_y - 0.105}] \
                [expr {$center + 0.255}] [expr {$far_y + 0.105}]
        }
        via via1 $gate_x $gate_y
        rect metal2 [expr {$gate_x - 0.145}] [expr {$gate_y - $orient * 0.105}] \
            [expr {$gate_x + 0.145}] [expr {$gate_y + $orient * 0.395}]
        if {[dict exists $trunk $gate]} {
            rise $gate $gate_x $rise_y [dict get $trunk $gate]
        } elseif {$gate eq $outer} {
            rect metal2 [expr {$gate_x - 0.1}] $gate_y [expr {$gate_x + 0.1}] $outer_y
        }
    }

    # Join the rings of spaced units along the edge away from the gates, and their wells
    # The ring's Metal1 runs on past both ends, where the row is tied.
    if {$gap > 0} {
        set edge [expr {$base - $orient * 0.015}]
        rect metal1 [expr {[lindex $spans 0 0] - 3.0}] [expr {$edge - 0.08}] \
            [expr {[lindex $spans end 1] + 3.0}] [expr {$edge + 0.08}]
        if {[string match *pmos* [lindex $units 0 1]]} {
            foreach this [lrange $spans 0 end-1] next [lrange $spans 1 end] {
                lassign $this - x1 low1 high1
                lassign $next x2 - low2 high2
                rect nwell $x1 [expr {min($low1, $low2) - 0.46}] $x2 [expr {max($high1, $high2) + 0.46}]
            }
        }
    }
    return [list $left [expr {$left + $width}] $height $spans]
}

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

load core -silent
tech unlock *
set straps [dict create]

# Put a tied-off dummy at each end of a row, with the end unit's finger size
proc flank {name units fingers} {
    set ends {}
    foreach unit [list [lindex $units 0] [lindex $units end]] end {left right} {
        lassign $unit - type size
        lassign $size w l nf
        set rail [expr {[string match *pmos $type] ? "vdd" : "vss"}]
        lappend ends [list x${name}_$end $type [list [expr {$w * $fingers / double($nf)}] $l $fingers] \
            {*}[lrepeat 4 $rail]]
    }
    return [list [lindex $ends 0] {*}$units [lindex $ends 1]]
}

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
set extent [dict create]
dict for {key places} $trunks {
    lassign $key net layer level
    set x1 [expr {[tcl::mathfunc::min {*}$places] - 0.25}]
    set x2 [expr {[tcl::mathfunc::max {*}$places] + 0.25}]
    if {$x2 - $x1 < 0.75} {
        set x1 [expr {($x1 + $x2) / 2.0 - 0.375}]
        set x2 [expr {$x1 + 0.75}]
    }
    rect $layer $x1 [expr {$level - 0.1}] $x2 [expr {$level + 0.1}]
    if {![dict exists $extent $net]} {
        dict set extent $net [list $layer $level $x1 $x2]
    }
}
dict for {level places} $pads {
    set places [lsort -real -unique $places]
    set start [lindex $places 0]
    set last $start
    foreach x [concat [lrange $places 1 end] 1e9] {
        if {$x - $last > 0.6} {
            rect metal4 [expr {$start - 0.19}] [expr {$level - 0.19}] [expr {$last + 0.19}] [expr {$level + 0.19}]
            foreach place $places {
                if {$place >= $start - 1e-6 && $place <= $last + 1e-6} {
                    via via4 $place $level
                }
            }
            set start $x
        }
        set last $x
    }
}

# Draw the capacitors, each over its bottom plate's column
set cap_left [expr {min(-$cap_width - 1.0, $cb_column(p) - 1.5)}]
foreach side {p n} corner [list $cap_left [expr {-$cap_left - $cap_width}]] {
    box values [um $corner] [um $cap_bottom] [um $corner] [um $cap_bottom]
    magic::gencell sg13g2::cap_cmim xcl$side w $cap_side l $cap_side lmax $cap_side wmax $cap_side
    select cell xcl$side
    lassign [box values] x1 y1 x2 y2

    # Tie the bottom plate to its column
    set at $cb_column($side)
    rect metal4 [expr {$at - 0.19}] [expr {$cb_high - 0.19}] [expr {$at + 0.19}] [expr {$cb_high + 0.19}]
    via via3 $at $cb_high
    via via4 $at $cb_high

    # Bring the IF node up to the top plate
    set at $if_column($side)
    rect metal4 [expr {$at - 0.19}] [expr {$if_pad - 0.19}] [expr {$at + 0.19}] [expr {$if_pad + 0.19}]
    via via3 $at $if_pad
    via via4 $at $if_pad
    rect metal5 [expr {$at - 0.5}] [expr {$if_pad - 0.5}] [expr {$at + 0.5}] [expr {$if_pad + 0.5}]
    rect via5 [expr {$at - 0.5}] [expr {$if_pad - 0.5}] [expr {$at + 0.5}] [expr {$if_pad + 0.5}]
    rect metal6 [expr {$at - 1.0}] [expr {$if_pad - 1.0}] [expr {$at + 1.0}] [expr {$y1 + 4.0}]
}

# Label a net on its first trunk, or on its strap
proc pin {net} {
    global extent straps
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] layer level x1
        box values [um [expr {$x1 + 0.1}]] [um $level] [um [expr {$x1 + 0.1}]] [um $level]
        label $net c $layer
    } else {
        lassign [dict get $straps $net] x level
        box values [um $x] [um $level] [um $x] [um $level]
        label $net c metal2
    }
}

# Label the ports in the schematic's order, then the probed inner nets
dict set straps vdd $mirror_strap(1)
dict set straps vss $vss_strap
set index 0
foreach net {ifp ifn vcm hi lo2ip lo2in lo2qp lo2qn bbip bbin bbqp bbqn vdd vss} {
    pin $net
    port make [incr index]
}
foreach net {fp fn bgp bgn} {
    pin $net
}

# Write the layout
select top cell
gds write $out/core.gds
puts "core: wrote $out/core.gds"
quit -noprompt
