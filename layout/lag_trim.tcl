# lag_trim: the trim capacitor on vout, taken off in test mode

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tgate.tcl]
start lag_trim

# Channel tracks between the rows, bottom first
set tracks {test testb vout net2 test_top}

# Switch, on while test is low
set columns {
    MNS MPS vout net2 testb test_top
}
set ports {test vout}
set full_width {}

draw_switches test

# Trim capacitor right of the switch. Its top plate comes down through an
# island of Metal5 left of the bottom plate, and the bottom plate goes to the
# substrate tie through a tab below it.
set island_x [expr {$width + 1.3}]
set island_y [track net2]
set plate_x [expr {$island_x + 1.12}]
set plate_y 1.0
set mim [device cap_cmim w 28 l 28 doports 0]
place $mim Ct $plate_x $plate_y
lassign [extent Ct] - - plate_right plate_top

via via5 [expr {$island_x - 0.5}] [expr {$island_y - 0.5}] [expr {$island_x + 0.5}] [expr {$island_y + 0.5}]
rect m6 [expr {$island_x - 0.95}] [expr {$island_y - 0.95}] [expr {$plate_x + 2.0}] [expr {$island_y + 0.95}]
set drop_x [expr {$island_x - 1.2}]
rect m5 [expr {$drop_x - 0.4}] [expr {$island_y - 0.62}] [expr {$island_x + 0.62}] [expr {$island_y + 0.62}]
stack m3 m5 [expr {$drop_x - 0.3}] [expr {$island_y - 0.3}] [expr {$drop_x + 0.3}] [expr {$island_y + 0.3}]
hwire m3 $island_y [lindex $reach_of(net2) end] $drop_x

set tab_x [expr {$plate_x + 3.0}]
rect m5 [expr {$tab_x - 0.3}] [expr {$tap_bottom - 0.2}] [expr {$tab_x + 0.3}] [expr {$plate_y + 1.0}]
stack m1 m5 [expr {$tab_x - 0.15}] [expr {$tap_bottom - 0.15}] [expr {$tab_x + 0.15}] [expr {$tap_bottom + 0.15}]
dict set lanes mim [list [expr {$drop_x - 0.4}] 0 $plate_right $plate_top]

draw_supplies $plate_right

write_lanes lag_trim $lanes
finish lag_trim
quit -noprompt
