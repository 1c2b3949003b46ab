# meter_power: the meter's rail header, its isolation gates and the reset delay

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] rows.tcl]
start meter_power

set ports {test clk cmp irst sdo_m valid_m hold_m vddm clk_m cmp_m rst_n sdo sdo_valid hold vdd vss}

# Isolation gates, NAND then inverter, with test at the bottom of each stack
set clk_cmp_row {
    MCa1 pmos 0.5 0.5 clk_b clk vdd
    MCa2 pmos 0.5 0.5 clk_b test vdd
    MCa5 pmos 0.5 0.5 clk_m clk_b vdd
    MCa3 nmos 0.3 0.13 clk_b clk clk_stack
    MCa4 nmos 0.15 0.13 clk_stack test vss
    MCa6 nmos 0.3 0.13 clk_m clk_b vss
    MCb1 pmos 0.5 0.5 cmp_b cmp vdd
    MCb2 pmos 0.5 0.5 cmp_b test vdd
    MCb7 pmos 0.5 0.5 cmp_b hold_b vdd
    MCb5 pmos 0.5 0.5 cmp_m cmp_b vdd
    MCb3 nmos 0.3 0.13 cmp_b cmp cmp_upper
    MCb8 nmos 0.3 0.13 cmp_upper hold_b cmp_lower
    MCb4 nmos 0.15 0.13 cmp_lower test vss
    MCb6 nmos 0.3 0.13 cmp_m cmp_b vss
}
set sdo_valid_row {
    MCc1 pmos 0.5 0.5 sdo_b sdo_m vdd
    MCc2 pmos 0.5 0.5 sdo_b test vdd
    MCc5 pmos 0.5 0.5 sdo sdo_b vdd
    MCc3 nmos 0.3 0.13 sdo_b sdo_m sdo_stack
    MCc4 nmos 0.15 0.13 sdo_stack test vss
    MCc6 nmos 0.3 0.13 sdo sdo_b vss
    MCd1 pmos 0.5 0.5 valid_b valid_m vdd
    MCd2 pmos 0.5 0.5 valid_b test vdd
    MCd5 pmos 0.5 0.5 sdo_valid valid_b vdd
    MCd3 nmos 0.3 0.13 valid_b valid_m valid_stack
    MCd4 nmos 0.15 0.13 valid_stack test vss
    MCd6 nmos 0.3 0.13 sdo_valid valid_b vss
}
set hold_row {
    MCe1 pmos 0.5 0.5 hold_b hold_m vdd
    MCe2 pmos 0.5 0.5 hold_b test vdd
    MCe5 pmos 0.5 0.5 hold hold_b vdd
    MXp pmos 1 0.5 test_b test vdd
    MCe3 nmos 0.3 0.13 hold_b hold_m hold_stack
    MCe4 nmos 0.15 0.13 hold_stack test vss
    MCe6 nmos 0.3 0.13 hold hold_b vss
    MXn nmos 0.3 0.13 test_b test vss
}

# Reset delay and its Schmitt trigger
set reset_row {
    MR pmos 1 5 irst irst vdd
    MRoff pmos 0.15 0.5 irst test vdd
    MC pmos 1 5 charge irst vdd
    MCs pmos 0.5 0.5 ramp test_b charge
    MS4 pmos 0.3 1 trigger_top ramp vdd
    MS5 pmos 0.3 1 trigger ramp trigger_top
    MS6 pmos 0.3 1 vss trigger trigger_top
    MOp pmos 0.5 0.5 rst_n trigger vdd
    MD nmos 0.3 0.13 ramp test_b vss
    MS1 nmos 0.3 0.13 trigger_bottom ramp vss
    MS2 nmos 0.3 1 trigger ramp trigger_bottom
    MS3 nmos 0.3 1 vdd trigger trigger_bottom
    MOn nmos 0.3 0.13 rst_n trigger vss
}
set header_row {
    MH hv_pmos 10 0.45 vddm test_b vdd
}

set rows [list $clk_cmp_row $sdo_valid_row $hold_row $reset_row $header_row]
set spines [concat [spine_nets [lmap entries $rows {devices $entries}] $ports] ramp]

set y 0
foreach entries [lrange $rows 0 end-1] {
    set y [expr {[row [devices $entries] 0.4 $y] + 1.6}]
}
set header_base $y
set y [row [devices $header_row] 0.4 $y]

# Timing capacitor beside the header. Its bottom plate reaches vss through a
# Metal5 tab on the left, and its top plate the ramp through a TopMetal1 tab
# on the right, so that Metal4 and Metal5 stay within the footprint.
set cap [device cap_cmim w 8.5 l 8.5]
set cap_x [expr {[lindex $row_ends end] + 6.5}]
set cap_y [expr {$header_base + 5.3}]
place $cap Ctime [expr {$cap_x - 4.85}] [expr {$cap_y - 4.85}]

rect m5 [expr {$cap_x - 6.05}] [expr {$cap_y - 2.6}] [expr {$cap_x - 4.8}] [expr {$cap_y - 1.4}]
stack m3 m5 [expr {$cap_x - 5.6}] [expr {$cap_y - 2.15}] [expr {$cap_x - 5.3}] [expr {$cap_y - 1.85}]
lappend risers vss [list [expr {$cap_y - 2.0}] [expr {$cap_x - 5.45}]]

rect m6 [expr {$cap_x + 2.5}] [expr {$cap_y + 1.2}] [expr {$cap_x + 7.4}] [expr {$cap_y + 3.0}]
via via5 [expr {$cap_x + 5.99}] [expr {$cap_y + 1.79}] [expr {$cap_x + 6.61}] [expr {$cap_y + 2.41}]
stack m3 m5 [expr {$cap_x + 6.15}] [expr {$cap_y + 1.95}] [expr {$cap_x + 6.45}] [expr {$cap_y + 2.25}]
lappend risers ramp [list [expr {$cap_y + 2.1}] [expr {$cap_x + 6.3}]]
lappend row_ends [expr {$cap_x + 7.4}]
set mim [list [expr {$cap_x - 6.05}] [expr {$cap_y - 4.85}] [expr {$cap_x + 7.4}] [expr {$cap_y + 4.85}]]

set y [expr {max($y, $cap_y + 4.85)}]
set lanes [spines $ports $y]
dict set lanes mim $mim
set lanes [to_origin $lanes]

write_lanes meter_power $lanes
finish meter_power
quit -noprompt
