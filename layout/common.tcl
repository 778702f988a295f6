# Layout helpers of the drawn blocks

# Wiring rules, in um
set grid 0.005
set track_pitch 0.6
set channel_margin 0.7
set well_gap 3.0

set out build/layout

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

# Draw a device from the kit's generator in a cell of its own, and read its file
# Gives the cell's name, the text of its .mag file and the file's unit in um.
proc generate {type args} {
    global cells
    box values 0 0 0 0
    magic::gencell sg13g2::$type probe {*}$args
    select cell probe
    set name [instance list celldef probe]
    delete
    cellname filepath $name $cells
    writeall force $name
    set file [open $cells/$name.mag]
    set text [read $file]
    close $file
    set scale 0.01
    if {[regexp {magscale (\d+) (\d+)} $text -> up down]} {
        set scale [expr {0.01 * $up / $down}]
    }
    return [list $name $text $scale]
}

# Give the extent of some layers' rectangles in a generated cell's text
proc extent {text scale layers} {
    set box {1e9 1e9 -1e9 -1e9}
    foreach {- layer body} [regexp -all -inline {<< (\w+) >>\n((?:rect [^\n]*\n)*)} $text] {
        if {$layer ni $layers} {
            continue
        }
        foreach {- x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $body] {
            lassign $box a b c d
            set box [list [expr {min($a, $x1 * $scale)}] [expr {min($b, $y1 * $scale)}] \
                [expr {max($c, $x2 * $scale)}] [expr {max($d, $y2 * $scale)}]]
        }
    }
    return $box
}

# Note an rppd's poly, for the EXTBlock that finish puts back over it
# Magic writes rppd without EXTBlock (111/0), so the resistor would be no
# device in the GDS. A mask hint on the top cell puts the layer back, 0.18 um
# around the poly (Rppd.d).
set extblock {}
proc extblock {x1 y1 x2 y2} {
    global extblock
    lappend extblock [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
}

# Make one generated device per size, and note its geometry
# Gates are contacted at both ends, because the generator's pSD falls short
# of a gate end that has no contact. The guard ring is contacted on its sides
# only, or on its bottom too where a row's rings are joined there. The
# generator's gtc draws the bottom ring contact and gbc the top one. Its own
# Metal2 is left off the fingers and gates, which are strapped here only
# where needed. It labels every strip but the last.
proc device {type size bottom} {
    global devices geometry
    set size [lmap value $size {format %g $value}]
    lassign $size w l nf
    set key "$type $size $bottom"
    if {![info exists devices($key)]} {
        lassign [generate $type w [expr {$w / double($nf)}] l $l nf $nf \
            guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 viagl 100 viagr 100 \
            gtc $bottom gbc 0] name text scale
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
    set extent [dict create]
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

# Draw the trunks once every landing is known, and the Metal4 pads under the Metal5 ones
proc draw_trunks {} {
    global trunks pads extent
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
}

# Reach a capacitor's bottom plate from below
proc bottom_plate {x y} {
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via via3 $x $y
    via via4 $x $y
}

# Reach a capacitor's top plate over a pad
proc top_plate {x y reach} {
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    via via3 $x $y
    via via4 $x $y
    rect metal5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect metal6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] $reach
}

# Draw every track of a channel over the span of all landings
proc even_trunks {trunk} {
    global trunks
    set places {}
    dict for {key xs} $trunks {
        lappend places {*}$xs
    }
    set left [expr {[tcl::mathfunc::min {*}$places] - 0.25}]
    set right [expr {[tcl::mathfunc::max {*}$places] + 0.25}]
    dict for {net place} $trunk {
        lassign $place layer level
        rect $layer $left [expr {$level - 0.1}] $right [expr {$level + 0.1}]
    }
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

# Open a new cell for a block, with a folder of its own for the generated devices
proc begin {cell} {
    global straps out cells extent
    set cells $out/cells/$cell
    file mkdir $cells
    load $cell -silent
    tech unlock *
    set straps [dict create]
    set extent [dict create]
}

# Label the ports in the schematic's order, then the probed inner nets, and write the GDS and the abstract
proc finish {cell ports {inner {}}} {
    global out extblock
    set index 0
    foreach net $ports {
        pin $net
        port make [incr index]
    }
    foreach net $inner {
        pin $net
    }
    select top cell
    if {[llength $extblock]} {
        property MASKHINTS_EXTBLOCK [join [lmap shape $extblock {join [lmap value $shape {format %.3f $value}]}]]
    }
    gds write $out/$cell.gds
    puts "$cell: wrote $out/$cell.gds"
    file mkdir build/lef
    lef write build/lef/$cell.lef -hide
    puts "$cell: wrote build/lef/$cell.lef"
    quit -noprompt
}
