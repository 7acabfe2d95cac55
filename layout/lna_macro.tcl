# RINGS AND SPACING
# vss runs outside, vdd inside. Both rings are on metal5, so every port wire passes under
# them to the macro's edge.
set ring_width 2.5
set ring_space 1.6
set edge_gap 0.4
set cell_gap 1.2
set ring_zone [expr {$edge_gap + 2 * $ring_width + $ring_space + $cell_gap}]
set strap_width 1.0
set jog_pitch 1.0

# HELPERS
set top_cell lna_macro
source layout/devices.tcl

# The label covers the end of its wire, because the LEF pin is the label's area alone.
proc label_rect {net layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net c $layer
    select area labels
    port make
    if {$net in {rf_in g3 g2 g1 g0 a2 a1 a0 pd}} {
        port class input
    } elseif {$net eq "out"} {
        port class output
    } else {
        port class bidirectional
    }
    if {$net in {vdd vss}} { port use [expr {$net eq "vdd" ? "power" : "ground"}] }
    select clear
}

# Pin files hold the cell's box and one line per label: name x y edge layer.
proc read_pins {path} {
    set pins {}
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[llength $line] == 0} continue
        if {[lindex $line 0] eq "bbox"} {
            set bbox [lrange $line 1 4]
        } else {
            lappend pins [lrange $line 0 4]
        }
    }
    close $file
    return [list $bbox $pins]
}

proc pins_of {pins net {edge ""}} {
    set found {}
    foreach pin $pins {
        if {[lindex $pin 0] eq $net && ($edge eq "" || [lindex $pin 3] eq $edge)} { lappend found $pin }
    }
    return $found
}

proc layer_level {layer} {
    return [string index $layer end]
}

proc short_name {layer} {
    return m[layer_level $layer]
}

# CELLS
lassign [read_pins build/layout/lna_core.pins] core_box core_pins
lassign [read_pins build/layout/lna_buffer.pins] buffer_box buffer_pins
gds read build/layout/lna_core.gds
gds read build/layout/lna_buffer.gds

cellname create lna_macro
load lna_macro
drc off

set core_width [expr {[lindex $core_box 2] - [lindex $core_box 0]}]
set core_height [expr {[lindex $core_box 3] - [lindex $core_box 1]}]
set buffer_width [expr {[lindex $buffer_box 2] - [lindex $buffer_box 0]}]
set buffer_height [expr {[lindex $buffer_box 3] - [lindex $buffer_box 1]}]

# the gap between the cells holds the two supply straps and one jog per joined signal
set joined {pd ibias_buf out_cg}
set gap [expr {2.0 + 2 * ($strap_width + 0.6) + [llength $joined] * $jog_pitch + 1.0}]

set core_dx [expr {$ring_zone - [lindex $core_box 0]}]
set core_dy [expr {$ring_zone - [lindex $core_box 1]}]
set core_east [expr {$ring_zone + $core_width}]
set buffer_west [expr {$core_east + $gap}]
set buffer_dx [expr {$buffer_west - [lindex $buffer_box 0]}]
set buffer_dy [expr {$ring_zone - [lindex $buffer_box 1]}]
set width [expr {$buffer_west + $buffer_width + $ring_zone}]
set height [expr {$ring_zone + max($core_height, $buffer_height) + $ring_zone}]

# ORIENTATION AND HEIGHT
# The buffer is flipped upside down, and the core slid up within the buffer's
# height, where that shortens the out_cg jog. Magic flips an instance in place, within its box.
proc buffer_y {pin} {
    global buffer_box ring_zone buffer_height buffer_flip
    set y [expr {[lindex $pin 2] - [lindex $buffer_box 1]}]
    if {$buffer_flip} { set y [expr {$buffer_height - $y}] }
    return [expr {$ring_zone + $y}]
}

set core_out [expr {[lindex [pins_of $core_pins out_cg east] 0 2] - [lindex $core_box 1]}]
set buffer_out [lindex [pins_of $buffer_pins out_cg west] 0]
set slack [expr {max(0.0, $buffer_height - $core_height)}]
set best ""
foreach flip {0 1} {
    set buffer_flip $flip
    set lift [expr {min($slack, max(0.0, [buffer_y $buffer_out] - $ring_zone - $core_out))}]
    set jog [expr {abs([buffer_y $buffer_out] - $ring_zone - $lift - $core_out)}]
    if {$best eq "" || $jog < [lindex $best 2]} { set best [list $flip $lift $jog] }
}
lassign $best buffer_flip lift jog
set core_dy [expr {$core_dy + $lift}]
puts "buffer flipped $buffer_flip, core lifted [format %.1f $lift] um, out_cg jog [format %.1f $jog] um"

box [on_grid $core_dx]um [on_grid $core_dy]um [on_grid $core_dx]um [on_grid $core_dy]um
getcell lna_core child 0 0
identify xcore
select clear
box [on_grid $buffer_dx]um [on_grid $buffer_dy]um [on_grid $buffer_dx]um [on_grid $buffer_dy]um
getcell lna_buffer child 0 0
identify xbuffer
if {$buffer_flip} { upsidedown }
select clear

# RINGS
proc ring {inset} {
    global width height ring_width
    set outer $inset
    set inner [expr {$inset + $ring_width}]
    rect m5 $outer $outer [expr {$width - $outer}] $inner
    rect m5 $outer [expr {$height - $inner}] [expr {$width - $outer}] [expr {$height - $outer}]
    rect m5 $outer $outer $inner [expr {$height - $outer}]
    rect m5 [expr {$width - $inner}] $outer [expr {$width - $outer}] [expr {$height - $outer}]
}
set vss_ring $edge_gap
set vdd_ring [expr {$edge_gap + $ring_width + $ring_space}]
ring $vss_ring
ring $vdd_ring

# SUPPLY STRAPS
# One metal3 strap per supply runs down the gap between the cells from ring to ring. Every
# supply pin of the core's east edge and of the buffer's west edge is tied to it.
set strap_x(vss) [expr {$core_east + 1.0 + $strap_width / 2.0}]
set strap_x(vdd) [expr {$strap_x(vss) + $strap_width + 0.6}]
foreach net {vss vdd} {
    set x $strap_x($net)
    set ring_y [expr {$net eq "vss" ? $vss_ring : $vdd_ring}]
    set low [expr {$ring_y + $ring_width / 2.0}]
    set high [expr {$height - $ring_y - $ring_width / 2.0}]
    rect m3 [expr {$x - $strap_width / 2.0}] $low [expr {$x + $strap_width / 2.0}] $high
    foreach y [list $low $high] {
        square m3 $x $y 0.8
        stack $x $y 3 5
    }
    foreach pin [pins_of $core_pins $net east] {
        set y [expr {[lindex $pin 2] + $core_dy}]
        rect m2 [expr {$core_east - 0.3}] [expr {$y - 0.2}] $x [expr {$y + 0.2}]
        stack $x $y 2 3
    }
    foreach pin [pins_of $buffer_pins $net west] {
        set y [buffer_y $pin]
        set level [layer_level [lindex $pin 4]]
        rect [short_name [lindex $pin 4]] $x [expr {$y - 0.2}] [expr {$buffer_west + 0.6}] [expr {$y + 0.2}]
        if {$level > 3} { stack $x $y 3 $level } else { stack $x $y $level 3 }
    }
}

# JOINED SIGNALS
# Each net leaves the core on metal2, drops or climbs on a metal3 jog and enters the buffer
# on the layer of its pin. Of several core pins the one nearest the buffer's is used.
set jog_x [expr {$strap_x(vdd) + $strap_width / 2.0 + 1.0}]
foreach net $joined {
    set target [lindex [pins_of $buffer_pins $net west] 0]
    set buffer_y [buffer_y $target]
    set core_y ""
    foreach pin [pins_of $core_pins $net east] {
        set y [expr {[lindex $pin 2] + $core_dy}]
        if {$core_y eq "" || abs($y - $buffer_y) < abs($core_y - $buffer_y)} { set core_y $y }
    }
    rect m2 [expr {$core_east - 0.3}] [expr {$core_y - 0.2}] $jog_x [expr {$core_y + 0.2}]
    stack $jog_x $core_y 2 3
    rect m3 [expr {$jog_x - 0.2}] $core_y [expr {$jog_x + 0.2}] $buffer_y
    set layer [lindex $target 4]
    set level [layer_level $layer]
    if {$level > 3} { stack $jog_x $buffer_y 3 $level } else { stack $jog_x $buffer_y $level 3 }
    rect [short_name $layer] $jog_x [expr {$buffer_y - 0.2}] [expr {$buffer_west + 0.6}] [expr {$buffer_y + 0.2}]
    set jog_x [expr {$jog_x + $jog_pitch}]
}

# PORTS
# West and south ports carry the core's pins straight out to the edge, out the buffer's.
foreach net {rf_in src pk} {
    set pin [lindex [pins_of $core_pins $net west] 0]
    set y [expr {[lindex $pin 2] + $core_dy}]
    set layer [lindex $pin 4]
    rect [short_name $layer] 0 [expr {$y - 0.3}] [expr {$ring_zone + 0.6}] [expr {$y + 0.3}]
    label_rect $net $layer 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]
}
foreach net {g3 g2 g1 g0 a2 a1 a0 pd iref} {
    set pin [lindex [pins_of $core_pins $net south] 0]
    set x [expr {[lindex $pin 1] + $core_dx}]
    set layer [lindex $pin 4]
    rect [short_name $layer] [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$ring_zone + 0.5}]
    label_rect $net $layer [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
}
set pin [lindex [pins_of $buffer_pins out east] 0]
set y [buffer_y $pin]
set layer [lindex $pin 4]
rect [short_name $layer] [expr {$width - $ring_zone - 0.6}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]
label_rect out $layer [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]

# The whole of each ring is its supply's pin. vdd also gets a metal4 tab under the vss ring
# to the north edge, so that both supplies touch the edge.
foreach net {vss vdd} {
    set inset [expr {$net eq "vss" ? $vss_ring : $vdd_ring}]
    set outer $inset
    set inner [expr {$inset + $ring_width}]
    label_rect $net metal5 $outer $outer [expr {$width - $outer}] $inner
    label_rect $net metal5 $outer [expr {$height - $inner}] [expr {$width - $outer}] [expr {$height - $outer}]
    label_rect $net metal5 $outer [expr {$inner + 0.5}] $inner [expr {$height - $inner - 0.5}]
    label_rect $net metal5 [expr {$width - $inner}] [expr {$inner + 0.5}] [expr {$width - $outer}] [expr {$height - $inner - 0.5}]
}
set tab_x [expr {$width / 2.0}]
set tab_y [expr {$height - $vdd_ring - $ring_width / 2.0}]
stack $tab_x $tab_y 4 5
rect m4 [expr {$tab_x - 0.8}] $tab_y [expr {$tab_x + 0.8}] $height
label_rect vdd metal4 [expr {$tab_x - 0.8}] [expr {$height - 1.0}] [expr {$tab_x + 0.8}] $height

# OUTPUT
select top cell
puts "lna_macro box 0 0 [format %.2f $width] [format %.2f $height] area [format %.0f [expr {$width * $height}]]"
file mkdir build/layout
gds write build/layout/lna_macro.gds
lef write build/layout/lna_macro.lef -pinonly
puts "lna_macro drawn"
quit -noprompt
