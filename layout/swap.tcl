# swap: Gm4's inputs straight through, or crossed in test mode

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] tgate.tcl]
start swap

# Channel tracks between the rows, bottom first. The signal tracks run the
# full width, and each output track lies next to a net1 track, so outp and
# outn see the same wiring.
set tracks {test testb outp inp inn outn testb_top test_top}

# Switches: inp to outp and inn to outn while test is low, crossed while it
# is high. Each column faces its neighbour with the same net, so every output
# riser has one inp and one inn riser beside it, and each output has one
# switch of each kind.
set columns {
    MNPP MPPP inp  outp testb test_top
    MNNP MPNP outp inn  test  testb_top
    MNNN MPNN inn  outn testb test_top
    MNPN MPPN outn inp  test  testb_top
}
set ports {test outp inp inn outn}
set full_width {testb outp inp inn outn testb_top}

draw_switches test

draw_supplies

write_lanes swap $lanes
finish swap
quit -noprompt
