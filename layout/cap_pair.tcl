# cap_pair: C1 and C2 as ten 1 pF MIM units each, common centroid, inside a dummy ring

source [file join [file dirname [info script]] common.tcl]
start cap_pair

set side 25.8
set plate 27.0
set pitch_x 27.6
set pitch_y 30.6

# Active units, bottom row first (A is C1, B is C2), common centroid in y
set pattern {
    {A A A A A}
    {B B B B B}
    {B B B B B}
    {A A A A A}
}
set nets {A c1 B c2}

# Channel k runs above ring row k. A signal channel only ever passes units of
# its own net, and the vss channels between A and B rows shield c1 from c2.
set channels {c1 vss c2 vss c1}

set columns [expr {[llength [lindex $pattern 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]
set track 1.8
set tab 4.0
set reach 2.9
set bus 2.0
set gap 1.7

set unit [device cap_cmim w $side l $side doports 0]

proc unit_x {column} {global pitch_x; expr {$column * $pitch_x}}
proc unit_y {row} {global pitch_y; expr {$row * $pitch_y}}
proc track_y {channel} {global pitch_y plate; expr {$channel * $pitch_y + ($plate + $pitch_y) / 2.0}}

set left_bus [expr {-$reach - $gap - $bus}]
set right_bus [expr {[unit_x [expr {$columns - 1}]] + $plate + $reach + $gap}]
set tab_x0 [expr {($plate - $tab) / 2.0}]
set tab_x1 [expr {$tab_x0 + $tab}]

# Units and the vss bridges between their bottom plates
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        place $unit unit_${column}_$row $x $y
        if {$column > 0} {
            rect m5 [expr {$x - 1.0}] [expr {$y + 12.5}] [expr {$x + 1.0}] [expr {$y + 14.5}]
        }
        if {$row > 0 && ($column == 0 || $column == $columns - 1)} {
            rect m5 [expr {$x + 3.0}] [expr {$y - 4.0}] [expr {$x + 5.0}] [expr {$y + 1.0}]
        }
    }
}

# Dummy top plates down to their own bottom plates, outside the ring
proc dummy_tie {x y side} {
    global plate tab_x0 tab_x1 reach
    set edge [expr {$plate - 0.8}]
    switch $side {
        down {
            rect m5 [expr {$x + $tab_x0}] [expr {$y - $reach}] [expr {$x + $tab_x1}] [expr {$y + 1.0}]
            rect m6 [expr {$x + $tab_x0}] [expr {$y - $reach + 0.05}] [expr {$x + $tab_x1}] [expr {$y + 1.0}]
            via via5 [expr {$x + $tab_x0 + 0.5}] [expr {$y - $reach + 0.55}] [expr {$x + $tab_x1 - 0.5}] [expr {$y - 0.6}]
        }
        up {
            rect m5 [expr {$x + $tab_x0}] [expr {$y + $plate - 1.0}] [expr {$x + $tab_x1}] [expr {$y + $plate + $reach}]
            rect m6 [expr {$x + $tab_x0}] [expr {$y + $edge}] [expr {$x + $tab_x1}] [expr {$y + $plate + $reach - 0.05}]
            via via5 [expr {$x + $tab_x0 + 0.5}] [expr {$y + $plate + 0.6}] [expr {$x + $tab_x1 - 0.5}] [expr {$y + $plate + $reach - 0.55}]
        }
        left {
            rect m5 [expr {$x - $reach}] [expr {$y + $tab_x0}] [expr {$x + 1.0}] [expr {$y + $tab_x1}]
            rect m6 [expr {$x - $reach + 0.05}] [expr {$y + $tab_x0}] [expr {$x + 1.0}] [expr {$y + $tab_x1}]
            via via5 [expr {$x - $reach + 0.55}] [expr {$y + $tab_x0 + 0.5}] [expr {$x - 0.6}] [expr {$y + $tab_x1 - 0.5}]
        }
        right {
            rect m5 [expr {$x + $plate - 1.0}] [expr {$y + $tab_x0}] [expr {$x + $plate + $reach}] [expr {$y + $tab_x1}]
            rect m6 [expr {$x + $edge}] [expr {$y + $tab_x0}] [expr {$x + $plate + $reach - 0.05}] [expr {$y + $tab_x1}]
            via via5 [expr {$x + $plate + 0.6}] [expr {$y + $tab_x0 + 0.5}] [expr {$x + $plate + $reach - 0.55}] [expr {$y + $tab_x1 - 0.5}]
        }
    }
}

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [unit_x $column]
        set y [unit_y $row]
        if {$row == 0} {
            dummy_tie $x $y down
        } elseif {$row == $rows - 1} {
            dummy_tie $x $y up
        } elseif {$column == 0} {
            dummy_tie $x $y left
        } elseif {$column == $columns - 1} {
            dummy_tie $x $y right
        }
    }
}

# Channel tracks, c1 out to the left edge and c2 to the right
set half [expr {$track / 2.0}]
for {set channel 0} {$channel < $rows - 1} {incr channel} {
    set y [track_y $channel]
    switch [lindex $channels $channel] {
        c1 {
            rect m6 $left_bus [expr {$y - $half}] [expr {[unit_x [expr {$columns - 1}]] - 0.6}] [expr {$y + $half}]
        }
        c2 {
            rect m6 [unit_x 1] [expr {$y - $half}] [expr {$right_bus + $bus}] [expr {$y + $half}]
        }
        vss {
            set x1 [expr {[unit_x [expr {$columns - 1}]] + $plate}]
            rect m6 0.3 [expr {$y - $half}] [expr {$x1 - 0.3}] [expr {$y + $half}]
            foreach x [list 0 [unit_x [expr {$columns - 1}]]] {
                via via5 [expr {$x + 3.3}] [expr {$y - 0.45}] [expr {$x + 4.7}] [expr {$y + 0.45}]
            }
        }
    }
}

# Active top plates to the channel above or below
for {set row 0} {$row < $rows - 2} {incr row} {
    set cells [lindex $pattern $row]
    for {set column 0} {$column < [llength $cells]} {incr column} {
        set net [dict get $nets [lindex $cells $column]]
        set x [unit_x [expr {$column + 1}]]
        set y [unit_y [expr {$row + 1}]]
        if {[lindex $channels $row] eq $net} {
            rect m6 [expr {$x + $tab_x0}] [expr {[track_y $row] - $half}] [expr {$x + $tab_x1}] [expr {$y + 1.0}]
        } else {
            rect m6 [expr {$x + $tab_x0}] [expr {$y + $plate - 1.0}] [expr {$x + $tab_x1}] [expr {[track_y [expr {$row + 1}]] + $half}]
        }
    }
}

# Edge buses and ports
set bottom [expr {[track_y 0] - $half}]
set top [expr {[track_y [expr {$rows - 2}]] + $half}]
pin c1 m6 $left_bus $bottom [expr {$left_bus + $bus}] $top
set middle_y [track_y [expr {($rows - 2) / 2}]]
pin c2 m6 $right_bus [expr {$middle_y - 5.0}] [expr {$right_bus + $bus}] [expr {$middle_y + 5.0}]
set middle [unit_x [expr {$columns / 2}]]
pin vss m6 [expr {$middle + $tab_x0}] [expr {-$reach + 0.05}] [expr {$middle + $tab_x1}] [expr {-$reach + 0.45}]

write_lanes cap_pair [dict create \
    c1 [list $left_bus $bottom [expr {$left_bus + $bus}] $top] \
    c2 [list $right_bus [expr {$middle_y - 5.0}] [expr {$right_bus + $bus}] [expr {$middle_y + 5.0}]] \
    vss [list [expr {$middle + $tab_x0}] [expr {-$reach}] [expr {$middle + $tab_x1}] 1.0]]

finish cap_pair
quit -noprompt
