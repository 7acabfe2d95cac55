# SIZES
# Every finger width, length and count below is copied from circuits/*.spice.
set pair_finger_w 3.5
set pair_l 0.15
set main_fingers 32
set aux_fingers 16
set diode_fingers 2

set cas_finger_w 3.5
set cas_l 0.15
set cas_fingers 32

set mirror_finger_w 2
set mirror_l 1
set gain_dac_unit_fingers 2
set gain_dac_columns 11
# drain net and number of units, one unit of gain_dac_unit_fingers fingers each
set gain_dac {main_base 60 main_bit0 1 main_bit1 2 main_bit2 4 main_bit3 8}

set aux_finger_w 1
set aux_l 4
set aux_dac_columns 17
# drain net and number of single-finger units, the reference diode among them
set aux_dac {ibias_aux 22 dac_base 2 dac_bit0 6 dac_bit1 12 dac_bit2 24}

# other mirror devices of lna_main_bias: name, drain, fingers (gate mirror_gate, source vdd)
set mirrors {
    xmp_ref iref 80
    xmp_buf ibias_buf 80
    xmp_rep_base rep_base 26
    xmp_cas_base cas_base 26
    xmp_aux aux_diode 9
    xmp_rep3 rep_bit3 3
    xmp_cas3 cas_bit3 3
    xmp_rep2 rep_bit2 2
    xmp_cas2 cas_bit2 2
    xmp_rep1 rep_bit1 1
    xmp_cas1 cas_bit1 1
    xmp_rep0 rep_bit0 1
    xmp_cas0 cas_bit0 1
}
set mirror_chunk 16

# small devices: name, type, finger width, length, fingers, drain, gate, source
set switches {
    xms_main_base pfet 1 0.15 12 vgm vss main_base
    xms_main_on0 pfet 0.42 0.15 1 vgm g0_bar main_bit0
    xms_main_off0 pfet 0.42 0.15 1 vss g0_buf main_bit0
    xms_main_on1 pfet 0.42 0.15 1 vgm g1_bar main_bit1
    xms_main_off1 pfet 0.42 0.15 1 vss g1_buf main_bit1
    xms_main_on2 pfet 1 0.15 1 vgm g2_bar main_bit2
    xms_main_off2 pfet 1 0.15 1 vss g2_buf main_bit2
    xms_main_on3 pfet 1 0.15 2 vgm g3_bar main_bit3
    xms_main_off3 pfet 1 0.15 2 vss g3_buf main_bit3
}
set bias_switches {
    xms_rep_base pfet 1 0.15 4 rep_cas vss rep_base
    xms_rep_on0 pfet 0.42 0.15 1 rep_cas g0_bar rep_bit0
    xms_rep_off0 pfet 0.42 0.15 1 vss g0_buf rep_bit0
    xms_rep_on1 pfet 0.42 0.15 1 rep_cas g1_bar rep_bit1
    xms_rep_off1 pfet 0.42 0.15 1 vss g1_buf rep_bit1
    xms_rep_on2 pfet 1 0.15 1 rep_cas g2_bar rep_bit2
    xms_rep_off2 pfet 1 0.15 1 vss g2_buf rep_bit2
    xms_rep_on3 pfet 1 0.15 2 rep_cas g3_bar rep_bit3
    xms_rep_off3 pfet 1 0.15 2 vss g3_buf rep_bit3
    xms_cas_base pfet 1 0.15 4 ibias_cas vss cas_base
    xms_cas_on0 pfet 0.42 0.15 1 ibias_cas g0_bar cas_bit0
    xms_cas_off0 pfet 0.42 0.15 1 vss g0_buf cas_bit0
    xms_cas_on1 pfet 0.42 0.15 1 ibias_cas g1_bar cas_bit1
    xms_cas_off1 pfet 0.42 0.15 1 vss g1_buf cas_bit1
    xms_cas_on2 pfet 1 0.15 1 ibias_cas g2_bar cas_bit2
    xms_cas_off2 pfet 1 0.15 1 vss g2_buf cas_bit2
    xms_cas_on3 pfet 1 0.15 2 ibias_cas g3_bar cas_bit3
    xms_cas_off3 pfet 1 0.15 2 vss g3_buf cas_bit3
}
set aux_switches {
    xms_base pfet 0.42 0.15 1 vga vss dac_base
    xms_on0 pfet 0.42 0.15 1 vga a0_bar dac_bit0
    xms_off0 pfet 0.42 0.15 1 vss a0_buf dac_bit0
    xms_on1 pfet 0.42 0.15 1 vga a1_bar dac_bit1
    xms_off1 pfet 0.42 0.15 1 vss a1_buf dac_bit1
    xms_on2 pfet 0.42 0.15 1 vga a2_bar dac_bit2
    xms_off2 pfet 0.42 0.15 1 vss a2_buf dac_bit2
}
set logic_p {
    xmp_g0_bar pfet 0.84 0.15 1 g0_bar g0 vdd
    xmp_g0_buf pfet 0.84 0.15 1 g0_buf g0_bar vdd
    xmp_g1_bar pfet 0.84 0.15 1 g1_bar g1 vdd
    xmp_g1_buf pfet 0.84 0.15 1 g1_buf g1_bar vdd
    xmp_g2_bar pfet 0.84 0.15 1 g2_bar g2 vdd
    xmp_g2_buf pfet 0.84 0.15 1 g2_buf g2_bar vdd
    xmp_g3_bar pfet 0.84 0.15 1 g3_bar g3 vdd
    xmp_g3_buf pfet 0.84 0.15 1 g3_buf g3_bar vdd
    xmp_a0_bar pfet 0.84 0.15 1 a0_bar a0 vdd
    xmp_a0_buf pfet 0.84 0.15 1 a0_buf a0_bar vdd
    xmp_a1_bar pfet 0.84 0.15 1 a1_bar a1 vdd
    xmp_a1_buf pfet 0.84 0.15 1 a1_buf a1_bar vdd
    xmp_a2_bar pfet 0.84 0.15 1 a2_bar a2 vdd
    xmp_a2_buf pfet 0.84 0.15 1 a2_buf a2_bar vdd
    xmp_nor2 pfet 0.84 0.15 1 nor_mid2 a2_buf vdd
    xmp_nor1 pfet 0.84 0.15 1 nor_mid1 a1_buf nor_mid2
    xmp_nor0 pfet 0.84 0.15 1 code_zero a0_buf nor_mid1
    xmp_pd_bar pfet 0.84 0.15 1 pd_bar pd vdd
    xmp_park_gate pfet 0.84 0.15 1 mirror_gate pd_bar vdd
    xmp_park_vcas pfet 0.84 0.15 1 vcas pd_bar vdd
}
set logic_n {
    xmn_g0_bar nfet 0.42 0.15 1 g0_bar g0 vss
    xmn_g0_buf nfet 0.42 0.15 1 g0_buf g0_bar vss
    xmn_g1_bar nfet 0.42 0.15 1 g1_bar g1 vss
    xmn_g1_buf nfet 0.42 0.15 1 g1_buf g1_bar vss
    xmn_g2_bar nfet 0.42 0.15 1 g2_bar g2 vss
    xmn_g2_buf nfet 0.42 0.15 1 g2_buf g2_bar vss
    xmn_g3_bar nfet 0.42 0.15 1 g3_bar g3 vss
    xmn_g3_buf nfet 0.42 0.15 1 g3_buf g3_bar vss
    xmn_a0_bar nfet 0.42 0.15 1 a0_bar a0 vss
    xmn_a0_buf nfet 0.42 0.15 1 a0_buf a0_bar vss
    xmn_a1_bar nfet 0.42 0.15 1 a1_bar a1 vss
    xmn_a1_buf nfet 0.42 0.15 1 a1_buf a1_bar vss
    xmn_a2_bar nfet 0.42 0.15 1 a2_bar a2 vss
    xmn_a2_buf nfet 0.42 0.15 1 a2_buf a2_bar vss
    xmn_nor2 nfet 0.42 0.15 1 code_zero a2_buf vss
    xmn_nor1 nfet 0.42 0.15 1 code_zero a1_buf vss
    xmn_nor0 nfet 0.42 0.15 1 code_zero a0_buf vss
    xmn_ground nfet 0.42 0.15 1 vga code_zero vss
    xmn_pd_bar nfet 0.42 0.15 1 pd_bar pd vss
    xmn_park_vgm nfet 0.42 0.15 1 vgm pd vss
    xmn_park_vga nfet 0.42 0.15 1 vga pd vss
}
set analog_n {
    xmn_rep nfet 3.5 0.15 1 rep_drain vgm vrep
    xmn_rep_cas nfet 3.5 0.15 1 vgm rep_cas rep_drain
    xmn_rep_stack_top nfet 0.86 0.15 1 rep_cas rep_cas rep_stack_mid
    xmn_rep_stack_foot nfet 0.42 1.22 1 rep_stack_mid rep_cas rep_stack_source
    xmn_stack_top nfet 0.86 0.15 1 ibias_cas ibias_cas stack_mid
    xmn_stack_foot nfet 0.42 1.22 1 stack_mid ibias_cas stack_source
    xmn_aux_diode nfet 2 1 1 aux_diode aux_diode vss
    xmn_aux_out nfet 2 1 1 ibias_aux aux_diode vss
}
# power-down switches, the nfets placed in the resistor row and the pfet among the mirrors
set power_switches {
    xms_link_n nfet 4 0.15 1 iref pd_bar mirror_gate
    xms_rep_stack nfet 4 0.15 1 rep_stack_foot pd_bar vss
    xms_stack nfet 4 0.15 1 stack_foot pd_bar vss
}
set mirror_link {
    xms_link_p pfet 4 0.15 1 iref pd mirror_gate
}

# resistors: name, width, length, first terminal, second terminal (body on vss)
set resistors {
    xrl1 2.85 1.95 out_cg pk
    xrl2 2.85 1.95 out_cg pk
    xrfeed_main 0.69 20 vgm gate_main
    xrfeed_aux 0.69 20 vga gate_aux
    xrfeed_cas 0.69 20 vcas gate_cas
    xr_gate_line 1.41 3 ibias_cas vcas
    xr_stack 0.69 10 stack_source stack_foot
    xr_rep 2.85 7.22 vrep vss
    xr_rep_stack 0.69 10 rep_stack_source rep_stack_foot
}

# MIM capacitors: name, width, length, top plate, bottom plate
set input_caps {}
foreach index {1 2 3 4 5 6 7 8 9 10 11 12} { lappend input_caps xcin$index 30 28 rf_in src }
set gate_caps {}
foreach gate {main aux} {
    foreach index {1 2 3} { lappend gate_caps xcbyp_${gate}$index 30 28 gate_$gate vss }
}
foreach index {1 2 3} { lappend gate_caps xcbyp_cas$index 30 28 gate_cas vss }
set reference_cap {xc_ref 20 20 mirror_gate vdd}

set ports {vdd vss rf_in src pk out_cg iref g3 g2 g1 g0 a2 a1 a0 pd ibias_buf}
set east_ports {out_cg ibias_buf pd vdd vss}
set south_ports {g3 g2 g1 g0 a2 a1 a0 pd iref}

# DRAWING RULES AND HELPERS
# The helpers are shared with the buffer. The core keeps a 0.7 um pitch for its metal3
# risers and metal2 tracks; the MIM bottom plates need 0.4 um of metal3 spacing, so the
# cap column keeps its links a micron away from them.
set top_cell lna_core
source layout/devices.tcl
set pitch 0.7

# INPUT PAIR
# One row of equal fingers: a dummy, half of the interleaved Mmain and Maux fingers, the
# auxiliary diode in the centre, the mirror image of the first half and a dummy. Each half
# is one device of the generator, so the fingers share their diffusion stripes.
proc pair_sequence {} {
    global main_fingers aux_fingers
    if {$main_fingers % 2 || $aux_fingers % 2} {
        error "the pair is mirrored about the diode, so each finger count must be even"
    }
    set half_main [expr {$main_fingers / 2}]
    set half_aux [expr {$aux_fingers / 2}]
    set total [expr {$half_main + $half_aux}]
    set sequence {}
    set placed_main 0
    for {set index 0} {$index < $total} {incr index} {
        # Mmain whenever it lags its share, so the two spread evenly from the outer end
        if {$placed_main * $total < ($index + 1) * $half_main} {
            lappend sequence gate_main
            incr placed_main
        } else {
            lappend sequence gate_aux
        }
    }
    return $sequence
}

proc pair_half {name sequence x y mirrored} {
    global pair_finger_w pair_l
    set w $pair_finger_w
    set fingers [expr {[llength $sequence] + 1}]
    if {$mirrored} {
        set gates [concat [lreverse $sequence] vss]
    } else {
        set gates [concat vss $sequence]
    }
    place sky130_fd_pr__nfet_01v8 $name $x $y w $w l $pair_l nf $fingers guard 0 topc 1 botc 1 \
        full_metal 1
    set p [mos_pitch nfet $pair_l $fingers]
    set first [expr {$x - $fingers * $p / 2.0}]
    set top_y [expr {$y + $w / 2.0 + 0.275}]
    set bottom_y [expr {$y - $w / 2.0 - 0.275}]

    # stripes: vss at the outer end, then src and x in turn
    set nets {}
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set from_end [expr {$mirrored ? $fingers - $stripe : $stripe}]
        if {$from_end == 0} {
            lappend nets vss
        } elseif {$from_end % 2} {
            lappend nets src
        } else {
            lappend nets x
        }
    }
    set strap_y [dict create vss $y x [expr {$y + $w / 4.0}] src [expr {$y - $w / 4.0}]]
    set span [dict create]
    foreach net $nets stripe [lsearch -all $nets *] {
        set sx [expr {$first + $stripe * $p}]
        set sy [dict get $strap_y $net]
        rect m1 [expr {$sx - 0.13}] [expr {$sy - 0.17}] [expr {$sx + 0.13}] [expr {$sy + 0.17}]
        rect m2 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
        square via1 $sx $sy 0.13
        dict lappend span $net $sx
    }

    # straps run out of the outer end to the risers
    set outer [expr {$mirrored ? $first + $fingers * $p + 0.115 : $first - 0.115}]
    set step [expr {$mirrored ? 0.9 : -0.9}]
    set feet {}
    set offset 0.5
    foreach net {vss x src} {
        set rx [expr {$outer + ($mirrored ? $offset : -$offset)}]
        set sy [dict get $strap_y $net]
        set xs [dict get $span $net]
        rect m2 $rx [expr {$sy - 0.13}] [expr {$mirrored ? [tcl::mathfunc::min {*}$xs] - 0.13 : [tcl::mathfunc::max {*}$xs] + 0.13}] [expr {$sy + 0.13}]
        stack $rx $sy 2 3
        lappend feet [list $net $rx $sy m3]
        set offset [expr {$offset + 0.9}]
    }

    # gate contacts alternate, bottom first from the left
    set down {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set fx [expr {$first + ($finger + 0.5) * $p}]
        set net [lindex $gates $finger]
        if {$finger % 2} {
            lappend feet [list $net $fx $top_y m1]
        } else {
            lappend down [list $net $fx $bottom_y]
        }
    }
    return [list $feet $down [expr {$first - 0.115}] [expr {$first + $fingers * $p + 0.115}]]
}

# The items to the right of the ring (the cascode and the load) share its centre line and
# its channel.
proc pair_row {extra} {
    global pair_finger_w pair_l diode_fingers cursor_y pitch margin row_x0 row_boxes
    set w $pair_finger_w
    set sequence [pair_sequence]
    set fingers [expr {[llength $sequence] + 1}]
    set p [mos_pitch nfet $pair_l $fingers]
    set half_width [expr {$fingers * $p + 0.23}]
    set low_nets {gate_main gate_aux vss}
    set low_depth [expr {$w / 2.0 + 0.44 + $margin + ([llength $low_nets] - 1) * $pitch}]
    set below [expr {$low_depth + 1.0}]
    set above [expr {$w / 2.0 + 0.44 + 0.8}]
    set y [expr {$cursor_y + 0.6 + $below}]

    # left half, diode, right half
    set left_x [expr {$row_x0 + 7.0 + $half_width / 2.0}]
    lassign [pair_half xpair_left $sequence $left_x $y 0] feet down left_edge inner_left
    set diode_size [mos_size $w $pair_l $diode_fingers nfet]
    set diode_x [expr {$inner_left + 0.6 + [lindex $diode_size 0]}]
    lappend feet {*}[mos xmn_diode nfet $w $pair_l $diode_fingers vga vrep vga $diode_x $y]
    set right_x [expr {$diode_x + [lindex $diode_size 1] + 0.6 + $half_width / 2.0}]
    lassign [pair_half xpair_right $sequence $right_x $y 1] right_feet right_down inner_right right_edge
    lappend feet {*}$right_feet
    lappend down {*}$right_down

    # lower gate tracks, tied up at the left end
    set jumper_x [expr {$left_edge - 3.2}]
    set ring_left [expr {$jumper_x - 2.0}]
    set index 0
    foreach net $low_nets {
        set track_y [expr {$y - $w / 2.0 - 0.44 - $margin - $index * $pitch}]
        set high $jumper_x
        foreach stub $down {
            lassign $stub name fx fy
            if {$name ne $net} continue
            rect m1 [expr {$fx - 0.115}] $track_y [expr {$fx + 0.115}] $fy
            stack $fx $track_y 1 2
            set high [expr {max($high, $fx)}]
        }
        set low [expr {$net eq "vss" ? $ring_left : $jumper_x}]
        rect m2 [expr {$low - 0.2}] [expr {$track_y - 0.2}] [expr {$high + 0.2}] [expr {$track_y + 0.2}]
        if {$net eq "vss"} {
            stack $ring_left $track_y 0 2
        } else {
            stack $jumper_x $track_y 2 3
            lappend feet [list $net $jumper_x $track_y m3]
            set jumper_x [expr {$jumper_x - $pitch}]
        }
        incr index
    }

    # guard ring
    set ring_right [expr {$right_edge + 3.2}]
    box [on_grid $ring_left]um [on_grid [expr {$y - $below + 0.4}]]um [on_grid $ring_right]um [on_grid [expr {$y + $above - 0.2}]]um
    sky130::subconn_guard_draw

    # cascode and load
    set x [expr {$ring_right + 0.5}]
    set top $above
    foreach item $extra {
        set size [item_size $item]
        set x [expr {$x + [lindex $size 0]}]
        lappend feet {*}[item_draw $item $x $y]
        set x [expr {$x + [lindex $size 1] + 0.5}]
        set top [expr {max($top, [lindex $size 3])}]
    }
    lappend row_boxes [list $ring_left [expr {$y - $below}] $x [expr {$y + $top}]]
    channel $feet [expr {$y + $top}]
}

# COMMON-CENTROID ARRAY
# Units are placed in point-symmetric pairs about the centre of a rows x columns grid, the
# pairs nearest the centre first, each group taking its share of every distance.
proc centroid {groups columns} {
    set total 0
    set odd {}
    foreach {net units} $groups {
        incr total $units
        if {$units % 2} { lappend odd $net }
    }
    if {[llength $odd] > 1} { error "only one group may have an odd number of units: $odd" }
    set rows [expr {int(ceil(double($total) / $columns))}]
    while {($rows * $columns - $total) % 2 || ([llength $odd] && $rows * $columns % 2 == 0)} {
        incr rows
        if {$rows > 100} { error "no symmetric grid of $columns columns holds $total units" }
    }
    set slots [expr {$rows * $columns}]
    set cells [lrepeat $slots dummy]
    if {[llength $odd]} {
        lset cells [expr {$slots / 2}] [lindex $odd 0]
    }
    set centre_r [expr {($rows - 1) / 2.0}]
    set centre_c [expr {($columns - 1) / 2.0}]
    set pairs {}
    for {set slot 0} {$slot < $slots / 2} {incr slot} {
        set r [expr {$slot / $columns}]
        set c [expr {$slot % $columns}]
        lappend pairs [list $slot [expr {hypot($r - $centre_r, ($c - $centre_c) * 2)}]]
    }
    set pairs [lsort -real -index 1 $pairs]
    set shares [dict create]
    set used [dict create]
    foreach {net units} $groups {
        dict set shares $net [expr {$units / 2}]
        dict set used $net 0
    }
    set count [llength $pairs]
    set assigned 0
    dict set shares dummy [expr {$count - [tcl::mathop::+ {*}[dict values $shares]]}]
    dict set used dummy 0
    foreach pair $pairs {
        incr assigned
        set best ""
        set best_lag -1e9
        dict for {net share} $shares {
            set lag [expr {$share * double($assigned) / $count - [dict get $used $net]}]
            if {[dict get $used $net] < $share && $lag > $best_lag} {
                set best $net
                set best_lag $lag
            }
        }
        dict incr used $best
        set slot [lindex $pair 0]
        lset cells $slot $best
        lset cells [expr {$slots - 1 - $slot}] $best
    }
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend grid [lrange $cells [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $grid
}

proc dac_array {prefix w l fingers groups columns gate} {
    global cursor_y channels row_x0
    set grid [centroid $groups $columns]
    set first_channel [llength $channels]
    set bottom [expr {$cursor_y + 0.5}]
    set right 0
    set pad 1.0
    set index 0
    foreach cells $grid {
        set items {}
        foreach net $cells {
            if {$net eq "dummy"} {
                lappend items [list mos ${prefix}_$index pfet $w $l $fingers vdd vdd vdd]
            } else {
                lappend items [list mos ${prefix}_$index pfet $w $l $fingers $gate $net vdd]
            }
            incr index
        }
        row $items -tap n -well 1 -pad $pad
        set pad 0
        global row_boxes
        set right [expr {max($right, [lindex $row_boxes end 2])}]
    }
    set top [expr {$cursor_y - 0.4}]
    set ring_left [expr {$row_x0 - 1.2}]
    box [on_grid $ring_left]um [on_grid $bottom]um [on_grid [expr {$right + 0.8}]]um [on_grid $top]um
    sky130::nwell_draw
    set tracks [lindex $channels $first_channel]
    foreach track $tracks index [lsearch -all $tracks *] {
        if {[lindex $track 0] ne "vdd"} continue
        stack $ring_left [lindex $track 1] 0 2
        lset channels $first_channel $index 2 [expr {$ring_left + 1.0}]
    }
    set cursor_y [expr {$cursor_y + 1.6}]
    return $grid
}

# WRAPPED ROWS
# Items go left to right from row_x0 and start a new row where the next would pass row_limit.
proc rows {items args} {
    global row_x0 row_limit
    set line {}
    set x $row_x0
    foreach item $items {
        set size [item_size $item]
        set width [expr {[lindex $size 0] + [lindex $size 1] + 0.5}]
        if {$x + $width > $row_limit - 6.0 && [llength $line]} {
            row $line {*}$args
            set line {}
            set x $row_x0
        }
        lappend line $item
        set x [expr {$x + $width + 1.0}]
    }
    row $line {*}$args
}

# CAP BLOCKS
# Units sit on a 33.5 x 30 um grid. The bottom plates of one block are one metal3 plate, and
# the top plates of a grid row are joined by a metal4 bar in the gap above it. A block's
# terminals are returned as {net x y}, each on metal4 at the east side of the block, the
# bottom plate's on the strip of the last unit.
set cap_pitch_x 33.5
set cap_pitch_y 30.0

proc cap_block {units columns x0 y0} {
    global cap_pitch_x cap_pitch_y
    set rows [expr {([llength $units] + $columns - 1) / $columns}]
    set east [expr {$x0 + $columns * $cap_pitch_x}]
    set terminals {}
    set bars [dict create]
    set index 0
    foreach unit $units {
        lassign $unit name w l top bottom
        set r [expr {$rows - 1 - $index / $columns}]
        set c [expr {$index % $columns}]
        set cx [expr {$x0 + $cap_pitch_x / 2.0 + $c * $cap_pitch_x}]
        set cy [expr {$y0 + $cap_pitch_y / 2.0 + $r * $cap_pitch_y}]
        cap $name $w $l $top $bottom $cx $cy
        set bar_y [expr {$y0 + ($r + 1) * $cap_pitch_y}]
        rect m4 [expr {$cx - $w / 2.0 - 0.2}] [expr {$cy + $l / 2.0 - 0.7}] [expr {$cx - $w / 2.0 + 0.2}] $bar_y
        dict lappend bars $bar_y [list $top [expr {$cx - $w / 2.0 - 0.2}]]
        if {$index == [llength $units] - 1} {
            lappend terminals [list $bottom [expr {$cx + $w / 2.0 + 0.67}] $cy]
        }
        incr index
    }
    dict for {bar_y stubs} $bars {
        set net [lindex $stubs 0 0]
        set low [tcl::mathfunc::min {*}[lmap stub $stubs {lindex $stub 1}]]
        rect m4 $low [expr {$bar_y - 0.3}] $east [expr {$bar_y + 0.3}]
        lappend terminals [list $net $east $bar_y]
    }
    rect m3 [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$east - 0.8}] [expr {$y0 + $rows * $cap_pitch_y - 0.8}]
    return $terminals
}

# LINKS
# A cap terminal reaches the nearest track of its net through a metal3 jog in the strip
# between the cap column and the rows. The track is drawn out west to the jog.
set links {}

proc link {net x y} {
    global links
    lappend links [list $net $x $y]
}

proc draw_links {first_channel jog_x} {
    global links channels pitch
    foreach entry $links {
        lassign $entry net x y
        set best ""
        set distance 1e9
        for {set channel $first_channel} {$channel < [llength $channels]} {incr channel} {
            set tracks [lindex $channels $channel]
            foreach track $tracks index [lsearch -all $tracks *] {
                if {[lindex $track 0] ne $net} continue
                set gap [expr {abs([lindex $track 1] - $y)}]
                if {$gap < $distance} {
                    set distance $gap
                    set best [list $channel $index]
                }
            }
        }
        if {$best eq ""} { error "no track of $net for its cap" }
        lassign $best channel index
        set track_y [lindex $channels $channel $index 1]
        rect m4 $x [expr {$y - 0.3}] $jog_x [expr {$y + 0.3}]
        stack $jog_x $y 3 4
        rect m3 [expr {$jog_x - 0.2}] $y [expr {$jog_x + 0.2}] $track_y
        stack $jog_x $track_y 2 3
        lset channels $channel $index 2 [expr {$jog_x + 1.0}]
        set jog_x [expr {$jog_x + $pitch}]
    }
}

# TRUNKS
# Nets that reach more than one channel, and the ports of the south edge, run on metal3
# trunks east of the rows. Trunks whose spans do not meet share a column.
proc trunks {trunk_x0 south} {
    global channels ports south_ports pitch wire
    set seen [dict create]
    foreach tracks $channels {
        foreach track $tracks { dict lappend seen [lindex $track 0] [lindex $track 1] }
    }
    foreach net $ports {
        if {![dict exists $seen $net] && $net ni {rf_in src pk}} { error "port $net has no wire" }
    }

    set spans {}
    dict for {net ys} $seen {
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $south_ports} {
            set low $south
        } elseif {[llength $ys] < 2} {
            continue
        }
        lappend spans [list $net $low $high]
    }
    set ends {}
    set trunk_x [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net low high
        set slot 0
        while {$slot < [llength $ends] && [lindex $ends $slot] + 1.6 > $low} { incr slot }
        if {$slot == [llength $ends]} { lappend ends $high } else { lset ends $slot $high }
        set x [expr {$trunk_x0 + $slot * $pitch}]
        dict set trunk_x $net $x
        rect m3 [expr {$x - $wire / 2}] [expr {$low - ($net in $south_ports ? 0 : 0.31)}] [expr {$x + $wire / 2}] [expr {$high + 0.31}]
        if {$net in $south_ports} {
            box [on_grid $x]um [on_grid [expr {$low + 0.2}]]um [on_grid $x]um [on_grid [expr {$low + 0.2}]]um
            label $net s metal3
        }
    }
    return [list $trunk_x [expr {$trunk_x0 + [llength $ends] * $pitch}]]
}

# Tracks are drawn last, once the links and trunks are known. The east ports run out to
# the east edge on their own tracks.
proc tracks {trunk_x east} {
    global channels east_ports wire
    foreach tracks $channels {
        foreach track $tracks {
            lassign $track net track_y low high
            set start [expr {$low - 1.0}]
            set end [expr {$high + 0.2}]
            if {[dict exists $trunk_x $net]} {
                set end [expr {[dict get $trunk_x $net] + 0.2}]
                stack [dict get $trunk_x $net] $track_y 2 3
            }
            if {$net in $east_ports} { set end $east }
            rect m2 [expr {$start - 0.2}] [expr {$track_y - $wire / 2}] $end [expr {$track_y + $wire / 2}]
            if {$net in $east_ports} {
                box [on_grid [expr {$east - 0.2}]]um [on_grid $track_y]um [on_grid [expr {$east - 0.2}]]um [on_grid $track_y]um
                label $net e metal2
            }
        }
    }
}

proc track_of {net} {
    global channels
    foreach tracks $channels {
        foreach track $tracks {
            if {[lindex $track 0] eq $net} { return $track }
        }
    }
    error "no track of $net"
}

# TOP CELL
cellname create lna_core
load lna_core
drc off

set row_limit 186.0
set full_x0 4.0
set narrow_x0 111.0
set cap_x0 1.5
set cursor_y 1.0

# SOUTH: REFERENCE DACS AND MIRRORS
set row_x0 $full_x0
dac_array xmp_aux $aux_finger_w $aux_l 1 $aux_dac $aux_dac_columns ibias_aux

# mirror devices, split into devices of at most mirror_chunk fingers
# The link's pfet leads the first line, whose channel already carries iref and mirror_gate.
set items [mos_items $mirror_link]
foreach {name drain fingers} $mirrors {
    set part 0
    while {$fingers > 0} {
        set size [expr {min($fingers, $mirror_chunk)}]
        lappend items [list mos ${name}_$part pfet $mirror_finger_w $mirror_l $size mirror_gate $drain vdd]
        incr fingers -$size
        incr part
    }
}
# The mirror gate's cap closes the last line. Its bottom plate is vdd, as the well under it.
lappend items {*}[cap_items $reference_cap]
rows $items -tap n -well 1

# NORTH: GAIN DAC, LOGIC, BIAS RESISTORS AND THE SIGNAL ROW, BESIDE THE CAP COLUMN
set cap_bottom $cursor_y
set first_narrow [llength $channels]
set row_x0 $narrow_x0
dac_array xmp_gain $mirror_finger_w $mirror_l $gain_dac_unit_fingers $gain_dac $gain_dac_columns mirror_gate
rows [mos_items [concat $switches $bias_switches $aux_switches $logic_p]] -tap n -well 1
rows [mos_items $logic_n] -tap p
rows [concat [mos_items $analog_n] [mos_items $power_switches]] -tap p
rows [res_items [lrange $resistors 10 end]] -tap p
set load {}
foreach {name w l first second} [lrange $resistors 0 9] { lappend load [list res $name $w $l $first $second] }
pair_row [concat [list {tap p vss}] \
    [list [list mos xcas nfet $cas_finger_w $cas_l $cas_fingers gate_cas x out_cg]] \
    [list {tap p vss}] $load]
set rows_top $cursor_y

# CAP COLUMN
# Cin on top beside the signal row with rf_in on the west edge, and the gate bypass below it
set input_units {}
foreach {name w l top bottom} $input_caps { lappend input_units [list $name $w $l $top $bottom] }
set bypass_units {}
foreach {name w l top bottom} $gate_caps { lappend bypass_units [list $name $w $l $top $bottom] }
set cap_top [expr {max($rows_top, $cap_bottom + 7 * $cap_pitch_y)}]
set input_y [expr {$cap_top - 4 * $cap_pitch_y}]
set bypass_y [expr {$input_y - 3 * $cap_pitch_y}]

set rf_bars {}
foreach terminal [cap_block $input_units 3 $cap_x0 $input_y] {
    lassign $terminal net x y
    if {$net eq "rf_in"} { lappend rf_bars $y } else { link $net $x $y }
}
foreach terminal [cap_block $bypass_units 3 $cap_x0 $bypass_y] { link {*}$terminal }
draw_links $first_narrow [expr {$cap_x0 + 3 * $cap_pitch_x + 1.1}]

# WEST PORTS
set west 0.2
foreach y $rf_bars { rect m4 $west [expr {$y - 0.3}] [expr {$cap_x0 + 2.0}] [expr {$y + 0.3}] }
rect m4 $west [tcl::mathfunc::min {*}$rf_bars] [expr {$west + 0.6}] [tcl::mathfunc::max {*}$rf_bars]
box [on_grid [expr {$west + 0.1}]]um [on_grid [lindex $rf_bars end]]um [on_grid [expr {$west + 0.1}]]um [on_grid [lindex $rf_bars end]]um
label rf_in w metal4

set src_y [expr {$input_y + $cap_pitch_y / 2.0}]
rect m3 $west [expr {$src_y - 0.3}] [expr {$cap_x0 + 1.5}] [expr {$src_y + 0.3}]
box [on_grid [expr {$west + 0.1}]]um [on_grid $src_y]um [on_grid [expr {$west + 0.1}]]um [on_grid $src_y]um
label src w metal3

# pk runs over the top of the cap column. It keeps 6 um from the rf_in bar below it,
# because at 1 um the two coupled by 10 fF, a path from the output back to the input.
lassign [track_of pk] net pk_y pk_low pk_high
set bus_y [expr {max($cap_top + 6.3, $rows_top + 1.0)}]
stack $pk_high $pk_y 2 4
rect m4 [expr {$pk_high - 0.2}] $pk_y [expr {$pk_high + 0.2}] $bus_y
rect m4 $west [expr {$bus_y - 0.3}] [expr {$pk_high + 0.2}] [expr {$bus_y + 0.3}]
box [on_grid [expr {$west + 0.1}]]um [on_grid $bus_y]um [on_grid [expr {$west + 0.1}]]um [on_grid $bus_y]um
label pk w metal4

# TRUNKS, TRACKS AND THE EAST AND SOUTH PORTS
set right 0
foreach row_box $row_boxes { set right [expr {max($right, [lindex $row_box 2])}] }
lassign [trunks [expr {$right + 2.0}] 0.0] trunk_x trunk_end
set east [expr {$trunk_end + 1.0}]
tracks $trunk_x $east
puts "lna_core box 0.2 0.0 [format %.2f $east] [format %.2f [expr {$bus_y + 0.3}]]"

# OUTPUT
select top cell
file mkdir build/layout
gds write build/layout/lna_core.gds
puts "lna_core drawn"
quit -noprompt
