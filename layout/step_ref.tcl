# step_ref: the offset pair that sets vstep a fixed step above vcm

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]
start step_ref

set ports {vcm vstep en ibias vdd vss}

set bias_row {
    MB pmos 0.5 5 ibias ibias vdd
    MBoff pmos 0.15 0.5 ibias en vdd
    MTa pmos 0.5 5 tail_top ibias vdd
    MTb pmos 0.5 5 tail_top ibias vdd
    MTs pmos 1 0.5 tail en_b tail_top
    MEp pmos 0.5 0.5 en_b en vdd
}
set enable_row {
    MEn nmos 0.3 0.13 en_b en vss
    MOt nmos 0.3 0.13 tail en_b vss
    MOs nmos 0.3 0.13 vstep en_b vss
}
set mirror_row {
    M3a hv_nmos 4 10 mirror mirror vss
    M4a hv_nmos 4 10 vstep mirror vss
    M4b hv_nmos 4 10 vstep mirror vss
    M3b hv_nmos 4 10 mirror mirror vss
}

# Offset pair, seven vcm units (A) against thirteen vstep units (B), point
# symmetric about the array's centre except for the one A and B in the middle
set pattern {
    {A B B B}
    {A B A B}
    {B A B B}
    {B A B A}
    {B B B A}
}

set spines [concat [spine_nets [lmap entries [list $bias_row $enable_row $mirror_row] {devices $entries}] $ports] mirror tail]

set y 0
set y [row [devices $bias_row] 0.4 $y vdd]
set y [row [devices $enable_row] 0.4 [expr {$y + 0.8}] vss]
set y [row [devices $mirror_row] 0.4 [expr {$y + 0.8}] vss]
set units {A {a b c d e f g} B {a b c d e f g h i j k l m}}
set used {A 0 B 0}
foreach line $pattern {
    set entries {}
    foreach side $line {
        set letter [lindex [dict get $units $side] [dict get $used $side]]
        dict incr used $side
        if {$side eq "A"} {
            lappend entries M1$letter pmos 1 10 mirror vcm tail
        } else {
            lappend entries M2$letter pmos 1 10 vstep vstep tail
        }
    }
    set y [row [devices $entries] 0.4 [expr {$y + 0.8}] tail]
}
set lanes [to_origin [spines $ports $y]]

write_lanes step_ref $lanes
finish step_ref
quit -noprompt
