set top_cell lna_buffer
source layout/devices.tcl
set row_x0 1.0

# SIZES
# Every finger width, length and count below is copied from circuits/lna_buffer.spice.

# devices in isolated p-wells: name, finger width, length, fingers, drain, gate, source (body)
set isolated_devices {
    xfollower 6 0.16 28 drain gate source
    xreplica 6 0.16 1 vbias vbias rep_source
}

# name, type, finger width, length, fingers, drain, gate, source
# The supply pfet and the sink lead their rows, next to the vdd and vss trunks.
set supply_pfets {
    xsupply_pfet pfet 5 0.15 38 drain vbp vdd
    xdiode_supply pfet 5 0.15 1 vbp_drain vbp_ref vdd
    xms_shift pfet 4 0.15 1 shift_top pd vdd
    xmp_pd_bar pfet 0.84 0.15 1 pd_bar pd vdd
    xmp_park_supply pfet 0.84 0.15 1 vbp pd_bar vdd
    xmp_park_bias pfet 0.84 0.15 1 vbias pd_bar vdd
}
set replica_pfets {
    xdiode_replica pfet 6 0.35 24 vrep_ref vrep_ref vdd
    xsource_replica pfet 6 0.35 24 vbias vrep_ref vdd
}
set nfets {
    xsink nfet 6 0.15 24 source shifted vss
    xmirror_shift nfet 2 0.8 2 shifted shift_ref vss
    xshift_ref nfet 2 0.8 2 shift_ref shift_ref vss
    xreference nfet 2 0.8 4 ibias_buf ibias_buf vss
    xmirror_supply nfet 2 0.8 8 vbp_ref ibias_buf vss
    xmirror_replica nfet 2 0.8 4 vrep_ref ibias_buf vss
    xmn_pd_bar nfet 0.42 0.15 1 pd_bar pd vss
    xmn_park_sink nfet 0.42 0.15 1 shifted pd vss
}
set level_switch {xms_level nfet 4 0.15 1 level_foot pd_bar vss}

# resistors: name, width, length, first terminal, second terminal
# The two 40 um bars are drawn as two 20 um halves in series, which keeps the row low.
set resistors {
    xrgate_0 0.35 20 vbias gate_mid
    xrgate_1 0.35 20 gate_mid gate
    xrref_0 0.35 20 shift_top ref_mid
    xrref_1 0.35 20 ref_mid shift_ref
    xrshift 0.35 15 drain shifted
    xrfilter 0.35 20 vbp_ref vbp
    xrlevel 0.35 13.5 rep_source level_foot
    xrmatch 0.35 4 vbp_drain vbp_ref
}

# MIM rows of two units: name, top plate, bottom plate. The output coupling sits nearest
# the follower and the shift next, and the input coupling on top, level with the core's
# out_cg in the macro.
set cap_rows {
    {xcout1 out source xcout2 out source}
    {xcout3 out source xcout4 out source}
    {xcout5 out source xcshift1 drain shifted}
    {xcshift2 drain shifted xcshift3 drain shifted}
    {xcfilter vbp vdd xcc1 gate out_cg}
    {xcc2 gate out_cg xcc3 gate out_cg}
    {xcc4 gate out_cg xcc5 gate out_cg}
}

set ports {vdd vss out_cg ibias_buf pd out}
set west_ports {out_cg ibias_buf pd vdd vss}
set east_ports {out}
# trunk widths that differ from the plain wire
set trunk_widths {vdd 1.2 vss 1.2 out_cg 1.2 source 0.8 drain 0.8}
# supply ports leave their trunks on wide metal4, which is free west of the rows
set power_ports {vdd vss}
set power_stub 2.0
# port tracks widened upward, which only the top track of a channel can be
set track_widths {out_cg 1.0}
# West ports leave on their net's first track, out_cg on the one above the middle row
# of Cc, which is level with the core's out_cg in the macro.
set upper_track_ports {out_cg}

# ISOLATED P-WELL
# One nfet in a p-tap ring tied to its source, over deep n-well whose n-well ring is on vdd.
set well_gap 1.6
set nwell_outside 0.4
set nwell_inside 1.03
set junctions {}

proc isolated_extent {w l fingers} {
    set p [mos_pitch nfet $l $fingers]
    set half [expr {$fingers * $p / 2.0 + 0.115}]
    return [list [expr {$half + 2.2}] [expr {$half + 1.3}] [expr {$w / 2.0 + 1.0}] [expr {$w / 2.0 + 1.0}]]
}

proc isolated_size {item} {
    global well_gap nwell_outside
    lassign $item kind name w l fingers
    set outer [expr {$well_gap + $nwell_outside + 0.3}]
    lassign [isolated_extent $w $l $fingers] left right below above
    return [list [expr {$left + $outer}] [expr {$right + $outer}] [expr {$below + $outer}] [expr {$above + $outer}]]
}

proc isolated_draw {item x y} {
    global well_gap nwell_inside junctions
    lassign $item kind name w l fingers drain gate source
    set feet [mos $name nfet $w $l $fingers $gate $source $drain $x $y]
    lassign [isolated_extent $w $l $fingers] left right below above

    # tap ring, tied to the source at its left side
    set ring_left [expr {$x - $left}]
    set ring_right [expr {$x + $right}]
    box [on_grid $ring_left]um [on_grid [expr {$y - $below}]]um [on_grid $ring_right]um [on_grid [expr {$y + $above}]]um
    sky130::subconn_guard_draw
    stack $ring_left $y 0 3
    lappend feet [list $source $ring_left $y m3]

    # deep n-well and its ring, on vdd at the left side
    set well_left [expr {$ring_left - $well_gap}]
    set well_right [expr {$ring_right + $well_gap}]
    set well_bottom [expr {$y - $below - $well_gap}]
    set well_top [expr {$y + $above + $well_gap}]
    box [on_grid $well_left]um [on_grid $well_bottom]um [on_grid $well_right]um [on_grid $well_top]um
    sky130::deep_nwell_draw
    stack [expr {$well_left - 0.03}] $y 0 3
    lappend feet [list vdd [expr {$well_left - 0.03}] $y m3]

    # the isolated p-well is the deep n-well less its n-well ring
    set width [expr {$well_right - $well_left - 2 * $nwell_inside}]
    set height [expr {$well_top - $well_bottom - 2 * $nwell_inside}]
    lappend junctions [list $name $source [format %.1f [expr {$width * $height}]] [format %.1f [expr {2 * ($width + $height)}]]]
    return $feet
}

proc isolated_items {table} {
    set items {}
    foreach {name w l fingers drain gate source} $table {
        lappend items [list isolated $name $w $l $fingers $drain $gate $source]
    }
    return $items
}

# The source takes the even (outer) stripes, so the drain, an RF node in the supply pfet
# and the sink, carries the smaller junction.
proc outer_source_items {table} {
    set items {}
    foreach {name type w l fingers drain gate source} $table {
        lappend items [list mos $name $type $w $l $fingers $gate $source $drain]
    }
    return $items
}

# TRUNKS AND PORTS
# Nets that reach more than one channel climb metal3 trunks to the left of the rows.
# Supply and signal trunks are wider, and every port runs out to the west or east edge
# of the cell, on metal2 or for the supplies on metal4, where it is labelled.
proc buffer_trunks {} {
    global channels ports west_ports east_ports pitch wire trunk_widths track_widths row_boxes
    global power_ports power_stub upper_track_ports
    set order {}
    set seen [dict create]
    foreach tracks $channels {
        foreach track $tracks {
            set net [lindex $track 0]
            dict lappend seen $net $track
            if {[lsearch -exact $order $net] < 0} { lappend order $net }
        }
    }
    foreach net $ports {
        if {![dict exists $seen $net]} { error "port $net has no wire" }
    }

    # Trunks whose spans do not overlap share a lane. A lane holds trunks of one width.
    set edge -0.8
    set lanes {}
    set trunk_x [dict create]
    foreach net $order {
        set tracks [dict get $seen $net]
        if {[llength $tracks] < 2} continue
        set width [expr {[dict exists $trunk_widths $net] ? [dict get $trunk_widths $net] : $wire}]
        set ys [lmap track $tracks {lindex $track 1}]
        set low [expr {[tcl::mathfunc::min {*}$ys] - 1.0}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 1.0}]
        set found -1
        foreach lane $lanes index [lsearch -all $lanes *] {
            lassign $lane x lane_width spans
            if {$lane_width != $width} continue
            set free 1
            foreach span $spans {
                if {$low < [lindex $span 1] && $high > [lindex $span 0]} { set free 0 }
            }
            if {$free} { set found $index; break }
        }
        if {$found < 0} {
            set x [expr {$edge - 0.5 - $width / 2.0}]
            lappend lanes [list $x $width [list [list $low $high]]]
            set edge [expr {$x - $width / 2.0}]
        } else {
            lassign [lindex $lanes $found] x lane_width spans
            lappend spans [list $low $high]
            lset lanes $found [list $x $lane_width $spans]
        }
        dict set trunk_x $net [list $x $width]
    }
    set west [expr {$edge - 0.5}]
    set east 0
    foreach box $row_boxes { set east [expr {max($east, [lindex $box 2])}] }
    set east [expr {$east + 0.5}]

    foreach net $order {
        set tracks [dict get $seen $net]
        set ys {}
        foreach track $tracks {
            lassign $track name track_y low high
            if {[dict exists $trunk_x $net]} {
                lassign [dict get $trunk_x $net] x width
                set start $x
                stack $x $track_y 2 3
            } else {
                set start [expr {$low - 1.0}]
            }
            rect m2 [expr {$start - 0.2}] [expr {$track_y - $wire / 2}] [expr {$high + 0.2}] [expr {$track_y + $wire / 2}]
            lappend ys $track_y
        }
        if {[dict exists $trunk_x $net]} {
            lassign [dict get $trunk_x $net] x width
            rect m3 [expr {$x - $width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.31}] \
                [expr {$x + $width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.31}]
        }

        # port stubs
        set side ""
        if {[lsearch -exact $west_ports $net] >= 0} { set side west }
        if {[lsearch -exact $east_ports $net] >= 0} { set side east }
        if {$side eq ""} continue
        if {[lsearch -exact $power_ports $net] >= 0} {
            lassign [lindex $tracks 0] name track_y low high
            lassign [dict get $trunk_x $net] x width
            set half [expr {$power_stub / 2.0}]
            rect m4 $west [expr {$track_y - $half}] [expr {$x + $width / 2}] [expr {$track_y + $half}]
            foreach offset {-0.5 0.5} { stack $x [expr {$track_y + $offset}] 3 4 }
            set label_x [expr {$west + 0.3}]
            box [on_grid $label_x]um [on_grid $track_y]um [on_grid $label_x]um [on_grid $track_y]um
            label $net c metal4
            puts "port $net $side [on_grid $label_x] [on_grid $track_y] metal4"
            continue
        }
        if {$side eq "west"} {
            set which [expr {[lsearch -exact $upper_track_ports $net] >= 0 ? "end-1" : 0}]
            lassign [lindex $tracks $which] name track_y low high
            set width [expr {[dict exists $track_widths $net] ? [dict get $track_widths $net] : $wire}]
            set reach [expr {$width > $wire ? $high + 0.2 : $low}]
            rect m2 $west [expr {$track_y - $wire / 2}] $reach [expr {$track_y - $wire / 2 + $width}]
            set label_x [expr {$west + 0.3}]
        } else {
            lassign [lindex $tracks end] name track_y low high
            rect m2 $high [expr {$track_y - $wire / 2}] $east [expr {$track_y + $wire / 2}]
            set label_x [expr {$east - 0.3}]
        }
        box [on_grid $label_x]um [on_grid $track_y]um [on_grid $label_x]um [on_grid $track_y]um
        label $net c metal2
        puts "port $net $side [on_grid $label_x] [on_grid $track_y] metal2"
    }
}

# TOP CELL
cellname create lna_buffer
load lna_buffer
drc off

row [outer_source_items $supply_pfets] -tap n -well 1
row [outer_source_items $replica_pfets] -tap n -well 1
row [outer_source_items $nfets] -tap p
# The resistors keep the two deep n-wells 6.3 um apart.
lassign [isolated_items $isolated_devices] follower replica
row [concat [list $follower] [res_items $resistors] [list $replica] [outer_source_items $level_switch]] -tap p
foreach cap_row $cap_rows {
    set items {}
    foreach {name top bottom} $cap_row { lappend items [list cap $name 30 30 $top $bottom] }
    row $items -pad 0.7
}
buffer_trunks

foreach junction $junctions {
    lassign $junction name net area perimeter
    puts "junction $name $net area=$area pj=$perimeter"
}
select top cell
set box [box values]
puts "bbox [magic::i2u [lindex $box 0]] [magic::i2u [lindex $box 1]] [magic::i2u [lindex $box 2]] [magic::i2u [lindex $box 3]]"

# OUTPUT
file mkdir build/layout
gds write build/layout/lna_buffer.gds
puts "lna_buffer drawn"
quit -noprompt
