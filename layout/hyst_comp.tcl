# hyst_comp: the comparator with hysteresis that turns the oscillation into cmp

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]
start hyst_comp

set ports {inp inn out en ibias vdd vss}

# Input pair and latch halves in ABBA order
set input_row {
    M1a nmos 2 2 left inp ibias
    M2a nmos 2 2 right inn ibias
    M2b nmos 2 2 right inn ibias
    M1b nmos 2 2 left inp ibias
    M9 nmos 1 4 net2 net2 vss
    M10 nmos 1 4 stage net2 vss
    M11 nmos 0.15 0.13 stage en_b vss
    MEn nmos 0.3 0.13 en_b en vss
    MI1n nmos 0.3 0.13 net4 stage vss
    MI2n nmos 0.3 0.13 net6 net4 vss
    MO1n nmos 0.3 0.13 out en_b vss
    MO2n nmos 0.3 0.13 out net6 vss
}
set logic_row {
    M3 pmos 1 8 left left vdd
    M4 pmos 1 8 right right vdd
    MEp pmos 0.5 0.5 en_b en vdd
    MI1p pmos 0.5 0.5 net4 stage vdd
    MI2p pmos 0.5 0.5 net6 net4 vdd
    MO1p pmos 1 0.5 net7 en_b vdd
    MO2p pmos 1 0.5 out net6 net7
    MOt pmos 0.3 0.13 ibias en vdd
    MOl pmos 0.3 0.13 left en vdd
    MOr pmos 0.3 0.13 right en vdd
}
set latch_row {
    M5a pmos 0.625 8 right left vdd
    M6a pmos 0.625 8 left right vdd
    M6b pmos 0.625 8 left right vdd
    M5b pmos 0.625 8 right left vdd
}
set copy_row {
    M7 pmos 1 8 net2 left vdd
    M8 pmos 1 8 stage right vdd
}

set spines [spine_nets [lmap entries [list $input_row $logic_row $latch_row $copy_row] {devices $entries}] $ports]

set y 0.6
set y [row [devices $input_row] 0.6 $y vss]
set y [row [devices $logic_row] 0.6 [expr {$y + 0.8}] vdd]
set y [row [devices $latch_row] 0.6 [expr {$y + 0.8}] vdd]
set y [row [devices $copy_row] 0.6 [expr {$y + 0.8}] vdd]
set lanes [to_origin [spines $ports $y]]

write_lanes hyst_comp $lanes
finish hyst_comp
quit -noprompt
