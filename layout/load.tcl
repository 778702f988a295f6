# Layout of the baseband loads

# Load resistors, each two series segments of {W L} folded at the right end
# The kit's snake rsil extracts with both ends on one node, so the 266 um
# loads are drawn as straight segments, which LVS merges in series.
set segment {1 133}

# Sink units, two to a sink, each {W L fingers}
set sink {75 1.5 5}

# Fingers of a sink dummy at the row's end
set dummy_nf 2

# Wiring of the resistor ends, in um
set end_pitch 0.6
set jumper_pitch 1.0
set jumper_width 0.5

source [file join [file dirname [info script]] common.tcl]

begin load

# Order the sink units for a common centroid, I and Q interleaved
set outputs {bbip bbqp bbin bbqn}
set units {}
foreach output [concat $outputs [lreverse $outputs]] {
    set side [string range $output 2 end]
    lappend units [list xs${side}_[incr seen($side)] sg13_lv_nmos $sink $output vsink vss vss]
}
set units [flank sink_dummy $units $dummy_nf]

# Put the tracks in the channel above the sinks, a free track beside each output
# The outputs' tracks run the block's width, and at one pitch apart their
# coupling was about 18 fF, which the free tracks more than halve.
set sink_def [device sg13_lv_nmos $sink 0]
set sink_height [expr {[dict get $geometry($sink_def) high] - [dict get $geometry($sink_def) low]}]
set trunk [dict create]
set level [expr {$sink_height + $channel_margin}]
foreach net [list vsink {*}$outputs vss] {
    if {$net in $outputs} {
        set level [expr {$level + $track_pitch}]
    }
    set layer [expr {$net in $outputs ? "metal5" : "metal4"}]
    dict set trunk $net [list $layer $level]
    set level [expr {$level + $track_pitch}]
}

# Place the sinks with their gates up
row $units center 0 0 1 $trunk

# Generate the resistor array, one segment a row once turned
# Rows 1 to 4 hold the first segment of each load and rows 8 to 5 the second,
# mirrored about the middle, so the four loads share one centroid. Rows 0
# and 9 are dummies. The generator's ring sits too close for the EXTBlock to
# pSD space (EXTB.c), so its spacings are widened from 0.48 um.
set rows [concat dummy $outputs [lreverse $outputs] dummy]
lassign $segment width length
box values 0 0 0 0
magic::gencell sg13g2::rsil probe w $width l $length nx [llength $rows] bar 0 \
    res_diff_spacing 0.7 end_spacing 0.7
select cell probe
lassign [box values] x1 y1 x2 y2
set resistor_def [instance list celldef probe]
delete

# Place the array turned, so the segments run along x
# The array is centred on x = 0, its rows 0.18 um apart and its end contacts
# 0.2 um past the segments. The ring's middle lies 0.46 um inside its edge.
set row_pitch [expr {$width + 0.18}]
set end_x [expr {$length / 2.0 + 0.2}]
set ring_x [expr {($y2 - $y1) / 2.0 - 0.46}]
set half_height [expr {($x2 - $x1) / 2.0}]
set array_y [expr {$level - $track_pitch + $channel_margin + $half_height}]
box values 0 0 0 0
getcell $resistor_def 90 child 0 0 parent 0 [um $array_y]
set ring_y [expr {$array_y - $half_height + 0.46}]
set ys {}
for {set index 0} {$index < [llength $rows]} {incr index} {
    lappend ys [expr {$array_y + ($index - ([llength $rows] - 1) / 2.0) * $row_pitch}]
}

# Tie the dummies and the loads' far ends to the ring
proc tie {y side} {
    global end_x ring_x
    rect metal1 [expr {$side * $end_x}] [expr {$y - 0.1}] [expr {$side * ($ring_x + 0.08)}] [expr {$y + 0.1}]
}
foreach index {0 9} {
    tie [lindex $ys $index] -1
    tie [lindex $ys $index] 1
}
for {set index 5} {$index <= 8} {incr index} {
    tie [lindex $ys $index] -1
}

# Take each load's first segment down to its output track
for {set index 1} {$index <= 4} {incr index} {
    set net [lindex $rows $index]
    set y [lindex $ys $index]
    set x [expr {-$ring_x - 1.0 - ($index - 1) * $end_pitch}]
    rect metal2 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {-$end_x + 0.145}] [expr {$y + 0.1}]
    rise $net $x $y [dict get $trunk $net]
}

# Join each load's segments at the right end, the inner pairs nearest
for {set index 4} {$index >= 1} {incr index -1} {
    set low [lindex $ys $index]
    set high [lindex $ys [expr {[llength $rows] - 1 - $index}]]
    set x [expr {$ring_x + 1.0 + (4 - $index) * $jumper_pitch}]
    foreach y [list $low $high] {
        rect metal2 [expr {$end_x - 0.145}] [expr {$y - 0.1}] [expr {$x + $jumper_width / 2.0}] [expr {$y + 0.1}]
        via via2 $x $y
    }
    rect metal3 [expr {$x - $jumper_width / 2.0}] [expr {$low - 0.25}] [expr {$x + $jumper_width / 2.0}] [expr {$high + 0.25}]
}

# Tie the ring to the vss track at both ends of its lower side
foreach x [list [expr {-$length / 2.0 + 5.0}] [expr {$length / 2.0 - 5.0}]] {
    rect metal1 [expr {$x - 0.2}] [expr {$ring_y - 0.2}] [expr {$x + 0.2}] [expr {$ring_y + 0.2}]
    via via1 $x $ring_y
    rect metal2 [expr {$x - 0.145}] [expr {$ring_y - 0.3}] [expr {$x + 0.145}] [expr {$ring_y + 0.3}]
    rise vss $x $ring_y [dict get $trunk vss]
}

# Draw the tracks, and label the ports in the schematic's order
draw_trunks
even_trunks $trunk
finish load {bbip bbin bbqp bbqn vsink vss}
