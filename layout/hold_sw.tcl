# hold_sw: vout and v1 tied to vcm while hold is high

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tgate.tcl]
start hold_sw

# Channel tracks between the rows, bottom first. vout and v1 run the full
# width and each lies between vcm and a hold track, so both see the same
# wiring.
set tracks {hold vout vcm v1 hold_top holdb_top}

# The two switches mirror each other, with vout and v1 facing in the middle
set columns {
    MNO MPO vcm vout hold holdb_top
    MN1 MP1 v1  vcm  hold holdb_top
}
set ports {hold vout vcm v1}
set full_width {vout v1 hold_top}

draw_switches hold

draw_supplies

write_lanes hold_sw $lanes
finish hold_sw
quit -noprompt
