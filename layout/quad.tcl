# Layout of the LO1 quad

# Switch units, two to a switch, each {W L fingers}
set unit {16 0.13 8}

# Fingers of a dummy at a row's end
set dummy_nf 2

source [file join [file dirname [info script]] common.tcl]

begin quad

# Arrange the switches in two rows, the second row reversed
# Every switch has one unit in each row, placed point-symmetric about the
# block's centre, so the four switches share one centroid. Each row holds one
# unit of every switch, so each net sees the same mix of near and far tracks.
set switches {
    {xm1 ifp lo1p gdp}
    {xm2 ifn lo1n gdp}
    {xm3 ifn lo1p gdn}
    {xm4 ifp lo1n gdn}
}
set rows {}
foreach index {0 1} order [list $switches [lreverse $switches]] {
    set units [lmap switch $order {
        lassign $switch name drain gate source
        list ${name}_$index sg13_lv_nmos $unit $drain $gate $source vss
    }]
    lappend rows [flank dummy$index $units $dummy_nf]
}

# Put every track in the channel between the rows, mirrored about its middle
# The IF and gd tracks take Metal5 and the LO1 tracks Metal4. The vss track in
# the middle ties both rows' dummies and keeps lo1p and lo1n apart.
set unit_def [device sg13_lv_nmos $unit 0]
set unit_height [expr {[dict get $geometry($unit_def) high] - [dict get $geometry($unit_def) low]}]
set trunk [dict create]
set level [expr {$unit_height + $channel_margin}]
foreach net {gdp ifp lo1p vss lo1n ifn gdn} {
    set layer [expr {[string match lo1* $net] || $net eq "vss" ? "metal4" : "metal5"}]
    dict set trunk $net [list $layer $level]
    set level [expr {$level + $track_pitch}]
}
set top_base [expr {$level - $track_pitch + $channel_margin + $unit_height}]

# Place the rows with their gates toward the channel
row [lindex $rows 0] center 0 0 1 $trunk
row [lindex $rows 1] center 0 $top_base -1 $trunk

# Draw the tracks, each over the whole span of the channel
# No placement gives every net landings at both ends of the rows, so the
# shorter tracks are drawn out to the longest, which keeps the p and n nets'
# wiring equal.
draw_trunks
even_trunks $trunk

# Label the ports in the schematic's order
finish quad {gdp gdn lo1p lo1n ifp ifn vss}
