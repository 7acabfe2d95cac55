# DRAWING RULES
# Metal3 risers and metal2 tracks keep a 0.9 um pitch, which clears the 0.4 um spacing
# that metal3 needs next to the MIM bottom plates.
set pitch 0.9
set wire 0.4
set margin 0.8
set row_x0 4.0

# HELPERS
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# rectangle of half sizes dx dy centred at x y
proc pad {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

# Contact stack between two levels, centred at x y (0 is local interconnect, 1 is metal1,
# 5 is metal5).
# Metal3 and metal4 pads are drawn tall, because a square one is under their area rule.
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        switch $level {
            0 { pad li $x $y 0.1 0.17; square mcon $x $y 0.085; square m1 $x $y 0.16 }
            1 { square m1 $x $y 0.16; square via1 $x $y 0.13; square m2 $x $y 0.2 }
            2 { square m2 $x $y 0.2; square via2 $x $y 0.14; pad m3 $x $y 0.2 0.31 }
            3 { pad m3 $x $y 0.2 0.31; square via3 $x $y 0.16; pad m4 $x $y 0.2 0.31 }
            4 { square m4 $x $y 0.8; square via4 $x $y 0.59; square m5 $x $y 0.8 }
        }
    }
}

proc place {gencell instance x y args} {
    set cell [magic::gencell_makecell sky130::$gencell {*}$args]
    load $::top_cell
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    identify $instance
    select clear
}

# MOS
# The generator centres the device on its origin. Stripes of diffusion contact sit at
# multiples of the finger pitch, which is read back from the drawn width.
proc mos_pitch {type l fingers} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w 1 l $l nf $fingers guard 0 topc 1 botc 1]
    load $cell
    select top cell
    set width [expr {[magic::i2u [box width]]}]
    load $::top_cell
    set side [expr {$type eq "pfet" ? 0.18 : 0}]
    return [expr {($width - 0.29 - 2 * $side) / $fingers}]
}

proc mos_extent {w} {
    return [expr {$w / 2.0 + 0.55}]
}

# Draws one device and its straps; returns the riser feet {net x y layer}.
# Even stripes (from the left) carry net even, odd stripes net odd.
proc mos {name type w l fingers gate even odd x y} {
    place sky130_fd_pr__${type}_01v8 $name $x $y w $w l $l nf $fingers guard 0 topc 1 botc 1 \
        full_metal 1
    set p [mos_pitch $type $l $fingers]
    set first [expr {$x - $fingers * $p / 2.0}]
    set last [expr {$x + $fingers * $p / 2.0}]
    set left [expr {$first - 0.115}]
    set right [expr {$last + 0.115}]
    set offset [expr {$type eq "pfet" ? 0.205 : 0.16}]
    set pad_y [expr {$y + $w / 2.0 + $offset + 0.115}]

    # gate strap over the top contacts, poly bar where the contacts alternate
    set gate_x [expr {$left - 1.4}]
    if {$fingers > 1 && $l < 0.26} {
        rect poly [expr {$first + $p / 2.0 - 0.165}] [expr {$y + $w / 2.0 + 0.1}] \
            [expr {$last - $p / 2.0 + 0.165}] [expr {$y + $w / 2.0 + $offset + 0.28}]
    }
    set half [expr {$l < 0.26 ? 0.145 : $l / 2.0 - 0.02}]
    rect m1 $gate_x [expr {$pad_y - 0.115}] [expr {$last - $p / 2.0 + $half}] [expr {$pad_y + 0.115}]
    stack $gate_x $pad_y 1 3
    # the contacts below are strapped too, as lone pads are under the metal1 area rule
    set low_y [expr {$y - $w / 2.0 - $offset - 0.115}]
    rect m1 [expr {$first + $p / 2.0 - 0.3}] [expr {$low_y - 0.115}] [expr {$last - $p / 2.0 + 0.3}] [expr {$low_y + 0.115}]

    # source and drain straps
    if {$fingers == 1} {
        set even_y $y
        set odd_y $y
    } else {
        set even_y [expr {$y + $w / 4.0}]
        set odd_y [expr {$y - $w / 4.0}]
    }
    set even_x [expr {$left - 0.5}]
    set odd_x [expr {$right + 0.5}]
    set last_even $first
    set first_odd [expr {$first + $p}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe} {
        set sx [expr {$first + $stripe * $p}]
        set sy [expr {$stripe % 2 == 0 ? $even_y : $odd_y}]
        rect m1 [expr {$sx - 0.13}] [expr {$sy - 0.17}] [expr {$sx + 0.13}] [expr {$sy + 0.17}]
        rect m2 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
        square via1 $sx $sy 0.13
        if {$stripe % 2 == 0} { set last_even $sx }
    }
    rect m2 $even_x [expr {$even_y - 0.13}] [expr {$last_even + 0.13}] [expr {$even_y + 0.13}]
    rect m2 [expr {$first_odd - 0.13}] [expr {$odd_y - 0.13}] $odd_x [expr {$odd_y + 0.13}]
    stack $even_x $even_y 2 3
    stack $odd_x $odd_y 2 3
    return [list [list $gate $gate_x $pad_y m3] [list $even $even_x $even_y m3] [list $odd $odd_x $odd_y m3]]
}

proc mos_size {w l fingers type} {
    set p [mos_pitch $type $l $fingers]
    set half [expr {$fingers * $p / 2.0 + 0.115}]
    return [list [expr {$half + 1.6}] [expr {$half + 0.7}] [mos_extent $w] [mos_extent $w]]
}

# RESISTOR
proc res_variant {w} {
    return [string map {. p} [format %.2f $w]]
}

proc res {name w l first second x y} {
    place sky130_fd_pr__res_high_po_[res_variant $w] $name $x $y w $w l $l
    set top [expr {$y + $l / 2.0 + 1.0}]
    set bottom [expr {$y - $l / 2.0 - 1.0}]
    set side [expr {$x - $w / 2.0 - 1.3}]
    stack $x $top 1 3
    stack $x $bottom 1 2
    rect m2 $side [expr {$bottom - 0.2}] $x [expr {$bottom + 0.2}]
    stack $side $bottom 2 3
    return [list [list $first $x $top m3] [list $second $side $bottom m3]]
}

proc res_size {w l} {
    return [list [expr {$w / 2.0 + 1.5}] [expr {$w / 2.0 + 0.8}] [expr {$l / 2.0 + 2.9}] [expr {$l / 2.0 + 2.9}]]
}

# MIM CAPACITOR
proc cap {name w l top bottom x y} {
    place sky130_fd_pr__cap_mim_m3_1 $name $x $y w $w l $l
    set top_x [expr {$x - $w / 2.0}]
    set bottom_x [expr {$x + $w / 2.0 + 0.6}]
    return [list [list $top $top_x [expr {$y + $l / 2.0 - 0.4}] m4] \
        [list $bottom $bottom_x [expr {$y + $l / 2.0}] m3]]
}

proc cap_size {w l} {
    return [list [expr {$w / 2.0 + 1.5}] [expr {$w / 2.0 + 1.5}] [expr {$l / 2.0 + 0.3}] [expr {$l / 2.0 + 0.3}]]
}

# SUBSTRATE AND WELL TAPS
proc tap {kind net x y} {
    if {$kind eq "p"} {
        rect psd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        square psc $x $y 0.085
    } else {
        rect nsd [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        square nsc $x $y 0.085
    }
    stack $x $y 0 3
    return [list [list $net $x $y m3]]
}

# ROWS AND CHANNELS
# A row is placed left to right at one centre line. Its riser feet rise to the channel
# above it, where each net of the row has one metal2 track.
set cursor_y 0
set channels {}
set row_boxes {}

proc row {items args} {
    global cursor_y pitch margin row_x0 channels row_boxes
    array set option {-pad 0 -tap "" -well 0}
    array set option $args
    set pad $option(-pad)

    # substrate or well taps, close enough for the latch-up rule
    if {$option(-tap) ne ""} {
        set net [expr {$option(-tap) eq "p" ? "vss" : "vdd"}]
        set tap [list tap $option(-tap) $net]
        set tapped {}
        set run 1e9
        foreach item $items {
            set size [item_size $item]
            set width [expr {[lindex $size 0] + [lindex $size 1] + 0.5}]
            if {$run + $width > 20} {
                lappend tapped $tap
                set run 0
            }
            lappend tapped $item
            set run [expr {$run + $width}]
        }
        lappend tapped $tap
        set items $tapped
    }

    set below 0
    set above 0
    set sizes {}
    foreach item $items {
        set size [item_size $item]
        lappend sizes $size
        set below [expr {max($below, [lindex $size 2])}]
        set above [expr {max($above, [lindex $size 3])}]
    }
    set y [expr {$cursor_y + $pad + $below}]
    set x $row_x0
    set feet {}
    foreach item $items size $sizes {
        set x [expr {$x + [lindex $size 0]}]
        lappend feet {*}[item_draw $item $x $y]
        set x [expr {$x + [lindex $size 1] + 0.5}]
    }
    if {$option(-well)} {
        rect nwell [expr {$row_x0 - 0.4}] [expr {$y - $below}] $x [expr {$y + $above}]
    }
    lappend row_boxes [list [expr {$row_x0 - 0.4}] [expr {$y - $below}] $x [expr {$y + $above}]]
    channel $feet [expr {$y + $above + $pad}]
    return $y
}

proc channel {feet base} {
    global cursor_y pitch margin wire channels
    set nets {}
    foreach foot $feet {
        set net [lindex $foot 0]
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set tracks {}
    set index 0
    foreach net $nets {
        set track_y [expr {$base + $margin + $index * $pitch}]
        set low 1e9
        set high -1e9
        foreach foot $feet {
            lassign $foot name fx fy layer
            if {$name ne $net} continue
            set low [expr {min($low, $fx)}]
            set high [expr {max($high, $fx)}]
            switch $layer {
                m3 {
                    rect m3 [expr {$fx - $wire / 2}] $fy [expr {$fx + $wire / 2}] $track_y
                    stack $fx $track_y 2 3
                }
                m4 {
                    rect m4 [expr {$fx - $wire / 2}] $fy [expr {$fx + $wire / 2}] $track_y
                    stack $fx $track_y 2 4
                }
                m1 {
                    rect m1 [expr {$fx - 0.115}] $fy [expr {$fx + 0.115}] $track_y
                    stack $fx $track_y 1 2
                }
            }
        }
        lappend tracks [list $net $track_y $low $high]
        incr index
    }
    lappend channels $tracks
    set cursor_y [expr {$base + $margin + max(0, [llength $nets] - 1) * $pitch + $margin}]
}

proc item_size {item} {
    set kind [lindex $item 0]
    switch $kind {
        mos {
            lassign $item kind name type w l fingers gate even odd
            return [mos_size $w $l $fingers $type]
        }
        res { lassign $item kind name w l; return [res_size $w $l] }
        cap { lassign $item kind name w l; return [cap_size $w $l] }
        tap { return {0.6 0.6 0.5 0.5} }
        default { return [${kind}_size $item] }
    }
}

proc item_draw {item x y} {
    set kind [lindex $item 0]
    switch $kind {
        mos {
            lassign $item kind name type w l fingers gate even odd
            return [mos $name $type $w $l $fingers $gate $even $odd $x $y]
        }
        res {
            lassign $item kind name w l first second
            return [res $name $w $l $first $second $x $y]
        }
        cap {
            lassign $item kind name w l top bottom
            return [cap $name $w $l $top $bottom $x $y]
        }
        tap {
            lassign $item kind type net
            return [tap $type $net $x $y]
        }
        default { return [${kind}_draw $item $x $y] }
    }
}

# item lists from device tables
proc mos_items {table} {
    set items {}
    foreach {name type w l fingers drain gate source} $table {
        lappend items [list mos $name $type $w $l $fingers $gate $drain $source]
    }
    return $items
}

proc res_items {table} {
    set items {}
    foreach {name w l first second} $table { lappend items [list res $name $w $l $first $second] }
    return $items
}

proc cap_items {table} {
    set items {}
    foreach {name w l top bottom} $table { lappend items [list cap $name $w $l $top $bottom] }
    return $items
}
