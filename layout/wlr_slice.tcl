# wlr_slice: the input stage of the wide-linear-range OTA, tiled into each Gm

source [file join [file dirname [info script]] common.tcl]
start wlr_slice

# Sizes in um, as in the schematic (w of each device, l)
set sizes {
    input       {w 20  l 2.5}
    degenerate  {w 1   l 20}
    bump_upper  {w 5   l 2.5}
    bump_lower  {w 5   l 2.5}
    bump_diode  {w 0.5 l 20}
}
dict for {device size} $sizes {
    dict with size {
        set ${device}_w $w
        set ${device}_l $l
    }
}

# The input pair is drawn as halves in ABBA order and the bump pairs as
# M3 M4 M4 M3, each in one row with two Metal4 lanes in every gap
set nmos sg13_lv_nmos
set gap 2.07
set middle_gap 2.6
set half_w [expr {$input_w / 2.0}]
set input_width [mos_width $nmos $half_w $input_l]
set bump_width [expr {max([mos_width $nmos $bump_upper_w $bump_upper_l], [mos_width $nmos $bump_lower_w $bump_lower_l])}]
set input_group [expr {4 * $input_width + 3 * $gap}]
set bump_group [expr {4 * $bump_width + 3 * $gap}]
set long_degenerate [mos_width $nmos $degenerate_w $degenerate_l]
set long_diode [mos_width $nmos $bump_diode_w $bump_diode_l]

# Rows from the bottom: tap, M2b, M2a and M5, tap, the pair and bump devices, tap
set tap_bottom 0.6
set degenerate_h [expr {$degenerate_w + 0.74}]
set diode_h [expr {$bump_diode_w + 0.74}]
set lower_y [expr {1.3 + $degenerate_h / 2.0}]
set row0_bottom [expr {1.3 + $degenerate_h + 0.7}]
set upper_y [expr {$row0_bottom + $degenerate_h / 2.0}]
set diode_y [expr {$row0_bottom + $diode_h / 2.0}]
set row0_top [expr {$row0_bottom + max($degenerate_h, $diode_h)}]
set tap_middle [expr {$row0_top + 0.9}]
set base [expr {$tap_middle + 0.9}]
set input_h [expr {$half_w + 0.74}]
set bump_h [expr {max($bump_upper_w, $bump_lower_w) + 0.74}]
set row1_top [expr {$base + max($input_h, $bump_h)}]
set tap_top [expr {$row1_top + 0.9}]
set height [expr {$tap_top + 0.4}]

set input_x [expr {0.5 + max($input_group, $long_degenerate) / 2.0}]
set input_edge [expr {$input_x + $input_group / 2.0}]
set bump_x [expr {max($input_edge + $middle_gap + $bump_group / 2.0, \
    $input_x + ($long_degenerate + $long_diode) / 2.0 + 0.6)}]
set width [expr {max($bump_x + $bump_group / 2.0, $bump_x + $long_diode / 2.0) + 0.5}]

# Devices
set pitch [expr {$input_width + $gap}]
set left [expr {$input_x - $input_group / 2.0 + $input_width / 2.0}]
foreach name {M1a_1 M1b_1 M1b_2 M1a_2} at {0 1 2 3} {
    mos $name $nmos $half_w $input_l [expr {$left + $at * $pitch}] [expr {$base + $input_h / 2.0}]
}
set pitch [expr {$bump_width + $gap}]
set left [expr {$bump_x - $bump_group / 2.0 + $bump_width / 2.0}]
foreach name {M3a M4a M4b M3b} at {0 1 2 3} {
    set kind [expr {[string match M3* $name] ? "bump_upper" : "bump_lower"}]
    set w [set ${kind}_w]
    mos $name $nmos $w [set ${kind}_l] [expr {$left + $at * $pitch}] [expr {$base + ($w + 0.74) / 2.0}]
}
mos M2a $nmos $degenerate_w $degenerate_l $input_x $upper_y
mos M2b $nmos $degenerate_w $degenerate_l $input_x $lower_y
mos M5 $nmos $bump_diode_w $bump_diode_l $bump_x $diode_y

# Lanes on Metal4, in the gaps of the upper row
proc gap_start {left_device} {
    global mos_at
    lassign $mos_at($left_device) cx cy w l
    return [expr {$cx + $l / 2.0 + 0.34}]
}
proc gap_end {right_device} {
    global mos_at
    lassign $mos_at($right_device) cx cy w l
    return [expr {$cx - $l / 2.0 - 0.34}]
}
set lane_srcp [expr {[gap_start M1a_1] + 0.6}]
set lane_armp [expr {[gap_end M1b_1] - 0.6}]
set lane_srcn [expr {([gap_start M1b_1] + [gap_end M1b_2]) / 2.0}]
set lane_armn [expr {[gap_start M1b_2] + 0.6}]
set lane_inp [expr {[gap_end M1a_2] - 0.6}]
set lane_vss [expr {[gap_start M1a_2] + 0.65}]
set lane_tail [expr {[gap_end M3a] - 0.65}]
set lane_vdd [expr {([gap_start M3a] + [gap_end M4a]) / 2.0}]
set lane_inn [expr {[gap_start M4a] + 0.6}]
set lane_bumpsrc [expr {[gap_end M4b] - 0.6}]

# Upper row tracks on Metal3
set y_armp [expr {$base + 1.1}]
set y_srcp [expr {$base + 1.8}]
set y_armn [expr {$base + 2.5}]
set y_srcn [expr {$base + 3.2}]
set y_vdd [expr {$base + 1.1}]
set y_bump [expr {$base + 1.8}]
set y_bumpsrc [expr {$base + 2.5}]

hwire m3 $y_armp [strip M1a_1 left] [strip M1a_2 right] $lane_armp
drop M1a_1 left $y_armp
drop M1a_2 right $y_armp
via3 $lane_armp $y_armp

hwire m3 $y_srcp [strip M1a_1 right] [strip M1a_2 left] $lane_srcp
drop M1a_1 right $y_srcp
drop M1a_2 left $y_srcp
via3 $lane_srcp $y_srcp

hwire m3 $y_armn [strip M1b_1 left] $lane_armn
drop M1b_1 left $y_armn
drop M1b_2 right $y_armn
via3 $lane_armn $y_armn

hwire m3 $y_srcn [strip M1b_1 right] [strip M1b_2 left] $lane_srcn
drop M1b_1 right $y_srcn
drop M1b_2 left $y_srcn
via3 $lane_srcn $y_srcn

hwire m3 $y_vdd [strip M3a left] [strip M3b right] $lane_vdd
drop M3a left $y_vdd
drop M3b right $y_vdd
via3 $lane_vdd $y_vdd

hwire m3 $y_bump [strip M3a right] [strip M3b left]
foreach {name side} {M3a right M4a left M4b right M3b left} {
    drop $name $side $y_bump
}

hwire m3 $y_bumpsrc [strip M4a right] [strip M4b left] $lane_bumpsrc
drop M4a right $y_bumpsrc
drop M4b left $y_bumpsrc
via3 $lane_bumpsrc $y_bumpsrc

# Gates, inp below and inn above
foreach name {M1a_1 M1a_2 M3a M3b} {
    set y_inp [gate $name bottom]
}
hwire m3 $y_inp [lindex [centre M1a_1] 0] [lindex [centre M3b] 0] $lane_inp
via3 $lane_inp $y_inp

foreach name {M1b_1 M1b_2} {
    set y_inn_pair [gate $name top]
}
foreach name {M4a M4b} {
    set y_inn_bump [gate $name top]
}
hwire m3 $y_inn_pair [lindex [centre M1b_1] 0] $lane_inn
hwire m3 $y_inn_bump [lindex [centre M4a] 0] [lindex [centre M4b] 0] $lane_inn
via3 $lane_inn $y_inn_pair
via3 $lane_inn $y_inn_bump

# Degeneration and bump diodes, with their stubs to the lanes
foreach name {M2a M2b} {
    diode $name left top
}
diode M5 right top

hwire m3 $upper_y [strip M2a left] $lane_srcp
drop M2a left $upper_y
via3 $lane_srcp $upper_y

hwire m3 $lower_y [strip M2b left] $lane_srcn
drop M2b left $lower_y
via3 $lane_srcn $lower_y

hwire m3 $diode_y [strip M2a right] [strip M5 left] $lane_tail
drop M2a right $diode_y
drop M5 left $diode_y
via3 $lane_tail $diode_y
hwire m3 $lower_y [strip M2b right] $lane_tail
drop M2b right $lower_y
via3 $lane_tail $lower_y

hwire m3 $diode_y $lane_bumpsrc [strip M5 right]
drop M5 right $diode_y
via3 $lane_bumpsrc $diode_y

# Internal lanes
vwire m4 $lane_srcp $upper_y $y_srcp
vwire m4 $lane_srcn $lower_y $y_srcn
vwire m4 $lane_bumpsrc $diode_y $y_bumpsrc

# Substrate ties, all on vss
foreach y [list $tap_bottom $tap_middle $tap_top] {
    ptap_strip 0 $width $y $lane_vss
}

# Full-height port lanes, joined by abutment in a stack
foreach net {inp inn armp armn vdd vss} {
    set x [set lane_$net]
    pin $net m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}
pin tail m4 [expr {$lane_tail - 0.15}] [expr {$lower_y - 0.2}] [expr {$lane_tail + 0.15}] [expr {$diode_y + 0.2}]

set lanes [dict create width $width height $height tail_low [expr {$lower_y - 0.2}] tail_high [expr {$diode_y + 0.2}]]
foreach net {inp inn armp armn vdd vss tail} {
    dict set lanes $net [set lane_$net]
}
write_lanes wlr_slice $lanes

finish wlr_slice
quit -noprompt
