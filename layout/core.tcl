# Layout of the mixer core

# Mirror units, each one device (W is the total over the fingers)
set unit_w 24
set unit_l 0.18
set unit_nf 8
set bypass_count 3
set fixed_count 0
set finger_count 4

# LO2 switches
set switch_w 24
set switch_l 0.13
set switch_nf 6

# Range switches and inverter, each {W L fingers}
set high_n {16 0.13 4}
set high_p {32 0.13 8}
set low_n {4 0.13 1}
set low_p {8 0.13 1}
set inverter_n {1 0.13 1}
set inverter_p {2 0.13 1}

# Low-range capacitance and its switch
set cap_side 39
set cap_switch {64 0.13 16}

# Wiring rules, in um
set grid 0.005
set channel_pitch 0.8
set spine_width 0.6
set spine_pitch 1.2
set well_gap 3.0
set row_gap 0.9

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

# Make one generated device per size, and note its geometry
# The finger and gate positions are read back from the generated cell's
# labels, and the gate contacts on the side of the row's channel are used.
proc device {type size} {
    global devices geometry out
    lassign $size w l nf
    set key "$type $size"
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type probe w [expr {$w / double($nf)}] l $l nf $nf \
            guard 1 conn_gates 1 viagl 100 viagr 100
        select cell probe
        set name [instance list celldef probe]
        delete
        cellname filepath $name $out/cells
        writeall force $name
        set file [open $out/cells/$name.mag]
        set text [read $file]
        close $file
        set scale 0.01
        regexp {magscale (\d+) (\d+)} $text -> up down
        if {[info exists up]} {
            set scale [expr {0.01 * $up / $down}]
        }
        regexp {rlabel \S+ (\S+) (\S+) \S+ \S+ \S+ D0?\n} $text -> drain_x finger_y
        regexp {rlabel \S+ (\S+) \S+ \S+ \S+ \S+ S1?\n} $text -> source_x
        regexp {rlabel \S+ \S+ (\S+) \S+ \S+ \S+ G\n} $text -> gate_y
        lassign [cellname property $name FIXED_BBOX] x1 y1 x2 y2
        set devices($key) $name
        set geometry($name) [dict create finger [expr {$w / double($nf)}] nf $nf \
            pitch [expr {($source_x - $drain_x) * $scale}] half_x $x2 \
            ring_bottom $y1 ring_top $y2 middle [expr {$finger_y * $scale}] \
            bar [expr {abs($gate_y) * $scale}]]
    }
    return $devices($key)
}

# Stack each row's tracks in this order, bottom up
# Each IF node lies next to the other side's finger node, which swings in
# phase with it, and never next to the other IF node. A right-hand row
# stacks its nets as the left-hand one does.
set net_order {vss ifp bgp cbp fn vdd vcm hib hi fp cbn bgn ifn \
    bbip bbqn bbin bbqp lo2ip lo2qn lo2in lo2qp}

proc rank {net side} {
    global net_order
    if {$side eq "right"} {
        set net [string map {ifn ifp bgn bgp cbn cbp fn fp} $net]
    }
    return [lsearch $net_order $net]
}

proc ordered {nets side} {
    set ranked [lmap net [lsort -unique $nets] {list [rank $net $side] $net}]
    return [lmap pair [lsort -integer -index 0 $ranked] {lindex $pair 1}]
}

proc without {nets drop} {
    set kept {}
    foreach net $nets {
        if {$net ni $drop} {
            lappend kept $net
        }
    }
    return $kept
}

# Spread the tracks over the fingers, clear of the gate contacts
proc track_places {count low high} {
    foreach width {0.3 0.2} space {0.24 0.21} {
        set shrink [expr {$width > 0.2 ? 0.05 : 0}]
        set first [expr {$low + $shrink}]
        set last [expr {$high - $shrink}]
        if {$count == 1 || ($last - $first) / ($count - 1) >= $width + $space} {
            break
        }
    }
    if {$count > 1 && ($last - $first) / ($count - 1) < $width + $space} {
        error "$count tracks do not fit between $low and $high um"
    }
    set places {}
    for {set i 0} {$i < $count} {incr i} {
        lappend places [expr {$count == 1 ? ($first + $last) / 2.0 : $first + ($last - $first) * $i / ($count - 1)}]
    }
    return [list $width $places]
}

proc widen {name net at} {
    upvar $name span
    lassign [dict get $span $net] x1 x2 width
    dict set span $net [list [expr {min($x1, $at - 0.3)}] [expr {max($x2, $at + 0.3)}] $width]
}

# Sum up a row: its defs, width, ring extent and nets
proc survey {units channel side} {
    global geometry well_gap
    set defs {}
    set width 0
    set top 0
    set bottom 0
    set bulk ""
    set sd_nets {}
    set gate_nets {}
    foreach unit $units {
        lassign $unit name type size drain gate source body
        set def [device $type $size]
        lappend defs $def
        if {$bulk ne "" && $body ne $bulk} {
            set width [expr {$width + $well_gap}]
        }
        set bulk $body
        set width [expr {$width + 2 * [dict get $geometry($def) half_x]}]
        set top [expr {max($top, [dict get $geometry($def) ring_top])}]
        set bottom [expr {min($bottom, [dict get $geometry($def) ring_bottom])}]
        lappend sd_nets $drain $source $body
        lappend gate_nets $gate
    }
    set sd_nets [ordered $sd_nets $side]
    set gate_nets [ordered [without $gate_nets $sd_nets] $side]
    return [list $defs $width $top $bottom $sd_nets $gate_nets]
}

# Measure a row below and above its centre line
proc reach {units channel} {
    global channel_pitch
    lassign [survey $units $channel both] defs width top bottom sd_nets gate_nets
    set lane [expr {0.75 + [llength $gate_nets] * $channel_pitch + 0.4}]
    if {$channel eq "above"} {
        return [list [expr {1.0 - $bottom}] [expr {$top + $lane}]]
    }
    return [list [expr {$lane - $bottom}] [expr {$top + 1.0}]]
}

# Place a row of devices with shared guard rings, and wire it to tracks
# Each unit is {name type size drain gate source bulk}. Align says whether x
# is the row's left edge, right edge or centre, which also sets the spines
# that its tracks reach. The gate channel lies above or below the row.
proc row {units align x y channel} {
    global geometry tracks channel_pitch well_gap
    switch $align {
        left {set side right}
        right {set side left}
        default {set side both}
    }
    lassign [survey $units $channel $side] defs width top bottom sd_nets gate_nets
    switch $align {
        left {set left $x}
        right {set left [expr {$x - $width}]}
        default {set left [expr {$x - $width / 2.0}]}
    }
    set direction [expr {$channel eq "above" ? 1 : -1}]

    # Find the span that every finger covers, clear of the gate pads
    set low -1e9
    set high 1e9
    foreach def $defs {
        dict with geometry($def) {
            set reach [expr {$finger / 2.0 - 0.28}]
            set low [expr {max($low, $middle - $reach)}]
            set high [expr {min($high, $middle + $reach)}]
            set high [expr {min($high, $bar - 0.46)}]
            set low [expr {max($low, -$bar + 0.46)}]
        }
    }
    lassign [track_places [llength $sd_nets] $low $high] track_width places
    set level [dict create]
    set span [dict create]
    foreach net $sd_nets place $places {
        dict set level $net [expr {$y + $place}]
        dict set span $net [list 1e9 -1e9 $track_width]
    }
    set edge [expr {$direction > 0 ? $top : $bottom}]
    set count [llength $gate_nets]
    for {set i 0} {$i < $count} {incr i} {
        set net [lindex $gate_nets [expr {$direction > 0 ? $i : $count - 1 - $i}]]
        dict set level $net [expr {$y + $edge + $direction * (0.75 + $i * $channel_pitch)}]
        dict set span $net [list 1e9 -1e9 0.3]
    }

    # Place the devices and drop vias onto the tracks
    set cursor $left
    set bulk ""
    foreach unit $units def $defs {
        lassign $unit name type size drain gate source body
        dict with geometry($def) {}
        if {$bulk ne "" && $body ne $bulk} {
            set cursor [expr {$cursor + $well_gap}]
        }
        set bulk $body
        set center [expr {$cursor + $half_x}]
        set cursor [expr {$cursor + 2 * $half_x}]
        box values 0 0 0 0
        getcell $def child 0 0 parent [um $center] [um $y]
        identify $name

        # Join the source and drain fingers
        for {set k 0} {$k <= $nf} {incr k} {
            set at [expr {$center + ($k - $nf / 2.0) * $pitch}]
            set net [expr {$k % 2 ? $source : $drain}]
            via via2 $at [dict get $level $net]
            widen span $net $at
        }

        # Tie the guard ring to the bulk
        foreach at [list [expr {$center - $half_x}] [expr {$center + $half_x}]] {
            via via2 $at [dict get $level $body]
            widen span $body $at
        }

        # Take the gate to its track
        set gate_y $bar
        set bar [expr {$y + $direction * $gate_y}]
        set riser [expr {$center + 0.3}]
        set target [dict get $level $gate]
        via via2 $center $bar
        rect metal3 [expr {$center - 0.15}] [expr {$bar - 0.15}] [expr {$center + 0.45}] [expr {$bar + 0.15}]
        via via3 $riser $bar
        rect metal4 [expr {$riser - 0.15}] [expr {min($bar, $target) - 0.15}] \
            [expr {$riser + 0.15}] [expr {max($bar, $target) + 0.15}]
        via via3 $riser $target
        widen span $gate $riser

        # Widen a single finger's gate pads, which fall under the Metal2 area rule
        if {$nf == 1} {
            foreach end {-1 1} {
                set pad [expr {$y + $end * $gate_y}]
                rect metal2 [expr {$center - $pitch / 2.0}] [expr {$pad - $end * 0.1}] \
                    [expr {$center + $pitch / 2.0}] [expr {$pad + $end * 0.2}]
            }
        }
    }

    # Hand the tracks to the spines
    dict for {net extent} $span {
        lassign $extent x1 x2 track_width
        lappend tracks [list $net [dict get $level $net] $x1 $x2 $track_width $side]
    }
    return [list $left [expr {$left + $width}]]
}

load core -silent
tech unlock *
set tracks {}

# Arrange the mirror units of both sides in two rows
# Each row holds every role once a unit, and the second row is the first with
# the sides exchanged, so each role of each side has the same centroid in x.
# The diode sits in the middle, the fixed and switchable bypass units around
# it and the output fingers outside. Sides follow A B B A along a row.
set roles [concat d [lrepeat $fixed_count x] [lrepeat $bypass_count b] [lrepeat $finger_count o]]
set count [llength $roles]
set slots {}
for {set i 0} {$i < $count} {incr i} {
    lappend slots [list $i [expr {abs($i - ($count - 1) / 2.0) + 0.01 * $i}]]
}
set slots [lmap slot [lsort -real -index 1 $slots] {lindex $slot 0}]
set row_roles [lrepeat $count ""]
foreach slot $slots role $roles {
    lset row_roles $slot $role
}

set unit [list $unit_w $unit_l $unit_nf]
array set seen {}
proc mirror_unit {role side} {
    global unit seen
    set if if$side
    set index [incr seen($role$side)]
    switch $role {
        d {return [list xd${side} sg13_lv_pmos $unit $if $if vdd vdd]}
        x {return [list xf${side}$index sg13_lv_pmos $unit $if vcm vdd vdd]}
        b {return [list xb${side}$index sg13_lv_pmos $unit $if bg$side vdd vdd]}
        o {return [list xo${side}$index sg13_lv_pmos $unit f$side $if vdd vdd]}
    }
}
set mirror_rows {}
foreach swap {0 1} {
    set units [list [list xdummy${swap}l sg13_lv_pmos $unit vdd vdd vdd vdd]]
    for {set i 0} {$i < $count} {incr i} {
        set side [expr {($i % 4 == 0 || $i % 4 == 3) != $swap ? "p" : "n"}]
        lappend units [mirror_unit [lindex $row_roles $i] $side]
    }
    lappend units [list xdummy${swap}r sg13_lv_pmos $unit vdd vdd vdd vdd]
    lappend mirror_rows $units
}

# Order the LO2 switches by phase, one well for each finger
set switch [list $switch_w $switch_l $switch_nf]
set switches {}
foreach finger {p n} outputs {{bbip bbqn bbin bbqp} {bbin bbqp bbip bbqn}} {
    foreach phase {lo2ip lo2qn lo2in lo2qp} output $outputs {
        lappend switches [list xs$finger$phase sg13_lv_pmos $switch $output $phase f$finger f$finger]
    }
}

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
        lassign $unit name type size drain gate source body
        set map {ifp ifn bgp bgn cbp cbn}
        list [regsub {p$} $name n] $type $size [string map $map $drain] \
            $gate [string map $map $source] $body
    }]
}
set inverter_pmos [list [list xinv_pmos sg13_lv_pmos $inverter_p hib hi vdd vdd]]
set inverter_nmos [list [list xinv_nmos sg13_lv_nmos $inverter_n hib hi vss vss]]

# Stack the rows from the LO2 switches up
set edges {}
lassign [reach $switches below] below above
set y $below
lappend edges [row $switches center 0 $y below]
set y [expr {$y + $above}]

lassign [reach [lindex $mirror_rows 0] below] below above
set y [expr {$y + $below}]
lappend edges [row [lindex $mirror_rows 0] center 0 $y below]
set lower_top [lindex [survey [lindex $mirror_rows 0] below both] 2]
set upper_bottom [lindex [survey [lindex $mirror_rows 1] above both] 3]
set y [expr {$y + $lower_top + $row_gap - $upper_bottom}]
lappend edges [row [lindex $mirror_rows 1] center 0 $y above]
set y [expr {$y + [lindex [reach [lindex $mirror_rows 1] above] 1]}]

foreach {units kind} [list $range_pmos pair $inverter_pmos single $inverter_nmos single $range_nmos pair] {
    if {$kind eq "single"} {
        lassign [reach $units above] below above
        set y [expr {$y + $below}]
        lappend edges [row $units center 0 $y above]
    } else {
        lassign [reach $units above] below above
        set y [expr {$y + $below}]
        lappend edges [row $units right -1.5 $y above]
        lappend edges [row [other_side $units] left 1.5 $y above]
    }
    set y [expr {$y + $above}]
}
set rows_top $y

# Set the spines at both sides of the rows
set left_spines {fp ifp bgp vcm vdd hib hi vss cbp}
set right_spines {fn ifn bgn vcm vdd hib hi vss cbn}
set row_left [tcl::mathfunc::min {*}[lmap edge $edges {lindex $edge 0}]]
set row_right [tcl::mathfunc::max {*}[lmap edge $edges {lindex $edge 1}]]
set spine_x [dict create]
foreach net $left_spines {
    set row_left [expr {$row_left - $spine_pitch}]
    dict lappend spine_x $net $row_left
}
foreach net $right_spines {
    set row_right [expr {$row_right + $spine_pitch}]
    dict lappend spine_x $net $row_right
}

# Join spine pairs that no centred row joins, above the rows
foreach net $left_spines {
    if {$net in $right_spines && ![llength [lsearch -all -inline -index 0 \
            [lsearch -all -inline -index 5 $tracks both] $net]]} {
        set rows_top [expr {$rows_top + $channel_pitch}]
        lappend tracks [list $net $rows_top 0 0 0.3 both]
    }
}

# Draw the tracks out to their spines
set spine_y [dict create]
foreach track $tracks {
    lassign $track net level x1 x2 width side
    set reached {}
    if {[dict exists $spine_x $net]} {
        foreach at [dict get $spine_x $net] {
            if {$side eq "both" || ($side eq "left") == ($at < 0)} {
                lappend reached $at
            }
        }
    }
    foreach at $reached {
        set x1 [expr {min($x1, $at - $spine_width / 2.0)}]
        set x2 [expr {max($x2, $at + $spine_width / 2.0)}]
    }
    rect metal3 $x1 [expr {$level - $width / 2.0}] $x2 [expr {$level + $width / 2.0}]
    foreach at $reached {
        via via3 $at $level
        dict lappend spine_y [list $net $at] $level
    }
}

# Place the low-range capacitors above the rows, on their switches' spines
set cap_width [expr {$cap_side + 1.2}]
set cap_bottom [expr {$rows_top + 3.0}]
set cap_left [expr {min(-$cap_width - 1.0, [dict get $spine_x cbp] - 1.5)}]
foreach side {p n} corner [list $cap_left [expr {-$cap_left - $cap_width}]] {
    box values [um $corner] [um $cap_bottom] [um $corner] [um $cap_bottom]
    magic::gencell sg13g2::cap_cmim xcl$side w $cap_side l $cap_side lmax $cap_side wmax $cap_side
    select cell xcl$side
    lassign [box values] x1 y1 x2 y2
    set at [dict get $spine_x cb$side]
    dict lappend spine_y [list cb$side $at] [expr {$y1 + 1.0}]
    via via4 $at [expr {$y1 + 1.0}]

    # Bring the IF node up to the top plate
    set at [dict get $spine_x if$side]
    set pad [expr {$y1 - 2.0}]
    dict lappend spine_y [list if$side $at] $pad
    via via4 $at $pad
    rect metal5 [expr {$at - 0.5}] [expr {$pad - 0.5}] [expr {$at + 0.5}] [expr {$pad + 0.5}]
    rect via5 [expr {$at - 0.5}] [expr {$pad - 0.5}] [expr {$at + 0.5}] [expr {$pad + 0.5}]
    rect metal6 [expr {$at - 1.0}] [expr {$pad - 1.0}] [expr {$at + 1.0}] [expr {$y1 + 4.0}]
}

# Draw the spines
dict for {key levels} $spine_y {
    lassign $key net at
    set y1 [tcl::mathfunc::min {*}$levels]
    set y2 [tcl::mathfunc::max {*}$levels]
    rect metal4 [expr {$at - $spine_width / 2.0}] [expr {$y1 - 0.3}] [expr {$at + $spine_width / 2.0}] [expr {$y2 + 0.3}]
}

# Label a net on the foot of its first spine, or else on the end of its track
proc pin {net} {
    global spine_x spine_y tracks
    if {[dict exists $spine_x $net]} {
        set at [lindex [dict get $spine_x $net] 0]
        set level [expr {[tcl::mathfunc::min {*}[dict get $spine_y [list $net $at]]] - 0.2}]
        box values [um $at] [um $level] [um $at] [um $level]
        label $net c metal4
    } else {
        set track [lsearch -inline -index 0 $tracks $net]
        lassign $track name level x1
        box values [um [expr {$x1 + 0.1}]] [um $level] [um [expr {$x1 + 0.1}]] [um $level]
        label $net c metal3
    }
}

# Label the ports in the schematic's order, then the probed inner nets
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
