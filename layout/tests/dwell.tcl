set top_cell dwell_test
source layout/devices.tcl

cellname create dwell_test
load dwell_test
drc off

# DEVICE
set feet [mos xm nfet 6 0.16 1 gate source drain 0 0]
lassign $feet gate_foot source_foot drain_foot

# ISOLATED P-WELL
# The tap ring is tied to the source, the ring of the deep n-well to vdd.
set ring {-4.0 -4.5 4.0 4.5}
box [lindex $ring 0]um [lindex $ring 1]um [lindex $ring 2]um [lindex $ring 3]um
sky130::subconn_guard_draw
lassign $source_foot net source_x source_y
stack -4.0 $source_y 0 3
rect m3 -4.0 [expr {$source_y - 0.2}] $source_x [expr {$source_y + 0.2}]

set well {-5.6 -6.1 5.6 6.1}
box [lindex $well 0]um [lindex $well 1]um [lindex $well 2]um [lindex $well 3]um
sky130::deep_nwell_draw
stack 5.63 0 0 3

# SUBSTRATE TAP
tap p vss -8.5 0

# PORTS
foreach {net x y} [list gate [lindex $gate_foot 1] [lindex $gate_foot 2] \
        source $source_x $source_y drain [lindex $drain_foot 1] [lindex $drain_foot 2] \
        vdd 5.63 0 vss -8.5 0] {
    set y [expr {$y + 0.25}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net c metal3
}

select top cell
file mkdir build/layout
gds write build/layout/dwell_test.gds
puts "dwell_test drawn"
quit -noprompt
