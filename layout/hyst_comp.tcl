# hyst_comp: the comparator with hysteresis that turns the oscillation into cmp

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]
start hyst_comp

set ports {inp inn out en hold ibias vdd vss}

# Input pair, loads and latch halves in ABBA order
set input_row {
    M1a nmos 2 2 left inp tail
    M2a nmos 2 2 right inn tail
    M2b nmos 2 2 right inn tail
    M1b nmos 2 2 left inp tail
    M1c nmos 2 2 left inp tail
    M2c nmos 2 2 right inn tail
    M2d nmos 2 2 right inn tail
    M1d nmos 2 2 left inp tail
}
# The output's track stays out of the pair's row, where it ran beside inn
# (vcm) and coupled each edge of cmp onto vcm.
set tail_row {
    MN nmos 4 4 nbias nbias vss
    MT nmos 4 4 tail nbias vss
    MOn nmos 0.3 0.13 nbias en_b vss
    M9 nmos 1 4 net2 net2 vss
    M10 nmos 1 4 stage net2 vss
    MEn nmos 0.3 0.13 en_b en vss
    MI1n nmos 0.3 0.13 net4 stage vss
    MI2n nmos 0.3 0.13 net6 net4 vss
    MO1n nmos 0.3 0.13 out en_b vss
    MO2n nmos 0.3 0.13 out net6 vss
    MXn nmos 0.3 0.13 en_n en vss
    MHn1 nmos 0.3 0.13 run en_n vss
    MHn2 nmos 0.3 0.13 run hold vss
}
set logic_row {
    M3a pmos 1 8 left left vdd
    M4a pmos 1 8 right right vdd
    M4b pmos 1 8 right right vdd
    M3b pmos 1 8 left left vdd
    MEp pmos 0.5 0.5 en_b en vdd
    MI1p pmos 0.5 0.5 net4 stage vdd
    MI2p pmos 0.5 0.5 net6 net4 vdd
    MO1p pmos 1 0.5 net7 en_b vdd
    MO2p pmos 1 0.5 out net6 net7
    MOt pmos 0.3 0.13 tail en vdd
    MOl pmos 0.3 0.13 left run vdd
    MOr pmos 0.3 0.13 right en vdd
    MOb pmos 0.3 0.13 ibias en vdd
    M11 pmos 0.3 0.13 stage en vdd
    MXp pmos 0.5 0.5 en_n en vdd
    MHp1 pmos 1 0.5 run_series en_n vdd
    MHp2 pmos 1 0.5 run hold run_series
}
set latch_row {
    M5a pmos 1.16 8 right left vdd
    M6a pmos 1.16 8 left right vdd
    M6b pmos 1.16 8 left right vdd
    M5b pmos 1.16 8 right left vdd
}
set copy_row {
    M7 pmos 1 8 net2 left vdd
    M8 pmos 1 8 stage right vdd
    MBa pmos 1 8 nbias ibias vdd
    MBb pmos 1 8 nbias ibias vdd
    MB pmos 1 8 ibias ibias vdd
    MBc pmos 1 8 nbias ibias vdd
    MBd pmos 1 8 nbias ibias vdd
}

set spines [spine_nets [lmap entries [list $tail_row $input_row $logic_row $latch_row $copy_row] {devices $entries}] $ports]

set y 0.6
set y [row [devices $tail_row] 0.6 $y vss]
set y [row [devices $input_row] 0.6 [expr {$y + 0.8}] vss]
set y [row [devices $logic_row] 0.6 [expr {$y + 0.8}] vdd]
set y [row [devices $latch_row] 0.6 [expr {$y + 0.8}] vdd]
set y [row [devices $copy_row] 0.6 [expr {$y + 0.8}] vdd]
set lanes [to_origin [spines $ports $y]]

write_lanes hyst_comp $lanes
finish hyst_comp
quit -noprompt
