# in_mux: vin to Gm1's input, or vstep in test mode

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tgate.tcl]
start in_mux

# Channel tracks between the rows, bottom first
set tracks {test testb vin out vstep testb_top test_top}

# Switches: vin while test is low, vstep while it is high
set columns {
    MNV MPV vin out   testb test_top
    MNS MPS out vstep test  testb_top
}
set ports {test vin out vstep}
set full_width {}

draw_switches test

draw_supplies

write_lanes in_mux $lanes
finish in_mux
quit -noprompt
