# channel: the filter core with the switches, step reference, comparator and meter header beside it

source [file join [file dirname [info script]] common.tcl]
set folder [file join [file dirname [info script]] .. build layout]
set cells {meter_power step_ref in_mux swap hold_sw lag_trim}
set under {hyst_comp}
foreach cell [concat filter_core $cells $under] {
    gds read [file join $folder $cell.gds]
    set lanes($cell) [read_lanes $cell]
}
start channel

# Ports of each cell on the channel's nets, in the cell's own names
# (the comparator's in the order of its band tracks, so that vss and vdd lie
# between its inputs and cmp)
set nets {
    meter_power {test test clk clk cmp cmp irst irst sdo_m sdo_m valid_m valid_m hold_m hold_m vddm vddm
                 clk_m clk_m cmp_m cmp_m rst_n rst_n sdo sdo sdo_valid sdo_valid hold hold vdd vdd vss vss}
    hyst_comp   {inp vout inn vcm vss vss vdd vdd ibias icmp en test hold hold out cmp}
    step_ref    {vcm vcm vstep vstep en test ibias istep vdd vdd vss vss}
    in_mux      {vin vin vstep vstep out g1in test test vdd vdd vss vss}
    swap        {inp vcm inn vout outp g4p outn g4n test test vdd vdd vss vss}
    hold_sw     {vout vout v1 v1 vcm vcm hold hold vdd vdd vss vss}
    lag_trim    {vout vout test test vdd vdd vss vss}
}

# Vertical Metal5 spines to the right of the cells, analog nets nearest,
# logic farthest, so the meter's lines stay away from vout and v1
set spines {vout v1 vcm g1in g4p g4n vin vstep hold cmp vdd vss istep irst test
            clk clk_m cmp_m rst_n sdo_m valid_m hold_m vddm sdo sdo_valid}
set top_pins {vin vout vcm}
set right_pins {v1}
set bottom_pins {test clk clk_m cmp_m rst_n sdo_m valid_m hold_m vddm sdo sdo_valid vdd vss}
set core_nets {vdd vss vcm g1in g4p g4n vout v1}
set word_nets {test istep irst}
set left_pins {iref a0 a1 a2 den idet itimer}

proc lane {cell key} {
    global lanes
    dict get $lanes($cell) $key
}
proc middle {rect} {
    lassign $rect x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# The comparator sits under the core, beside the bank's icmp port, because
# its tail is that net: a long icmp run picked up enough coupling to move the
# test code by a count. Below it a band of Metal4 tracks carries the bank's
# test lines, cmp and hold across to the right.
set band_pitch 0.8
set band_nets [concat $word_nets cmp hold]
set under_y [expr {2.0 + [llength $band_nets] * $band_pitch + 2.0}]
lassign [lane hyst_comp bbox] - - - under_h
set under_band [expr {[dict size [dict get $nets hyst_comp]] * $band_pitch + 1.0}]
set core_y [expr {$under_y + $under_h + $under_band + 2.0}]
place_at filter_core core 0 $core_y
lassign [lane filter_core bbox] - - core_w core_h
proc core_rect {net} {
    global core_y
    lassign [lane filter_core $net] x0 y0 x1 y1
    list $x0 [expr {$y0 + $core_y}] $x1 [expr {$y1 + $core_y}]
}

# Metal4 runs from the core's right edge, which no cell pin may share
set keep_clear {}
foreach net $core_nets {
    lassign [core_rect $net] - y0 - y1
    lappend keep_clear [list [expr {$y0 - 1.0}] [expr {$y1 + 1.0}]]
}
proc clear_of {y0 y1} {
    global keep_clear
    foreach range $keep_clear {
        lassign $range low high
        if {$y1 > $low && $y0 < $high} {
            return $high
        }
    }
    return ""
}

# A cell with every pin along its top edge has its pins taken up, one
# Metal4 track each in a band above it. Any other cell has its pins taken
# straight out to the right, and is flipped where they sit on its left.
proc upward {cell} {
    global nets
    lassign [lane $cell bbox] - - width height
    dict for {port net} [dict get $nets $cell] {
        lassign [lane $cell $port] - - - y1
        if {$y1 < $height - 2.5} {
            return 0
        }
    }
    return 1
}
proc flipped {cell} {
    global nets
    if {[upward $cell]} {
        return 0
    }
    lassign [lane $cell bbox] - - width
    set sum 0.0
    set count 0
    dict for {port net} [dict get $nets $cell] {
        lassign [lane $cell $port] x0 - x1
        set sum [expr {$sum + $x0 + $x1}]
        incr count
    }
    expr {$sum / (2.0 * $count) < $width / 2.0}
}
proc band {cell} {
    global nets band_pitch
    expr {[upward $cell] ? [dict size [dict get $nets $cell]] * $band_pitch + 1.0 : 0.0}
}

# A pin or capacitor of a cell, from the cell's lower left as placed
proc cell_rect {cell key} {
    lassign [lane $cell bbox] - - width
    lassign [lane $cell $key] x0 y0 x1 y1
    if {[flipped $cell]} {
        return [list [expr {$width - $x1}] $y0 [expr {$width - $x0}] $y1]
    }
    list $x0 $y0 $x1 $y1
}

# Each pin's Metal4 run to the right must keep clear of the other pins'
# via pads and of the capacitor
proc check_runs {cell keys} {
    foreach port $keys {
        if {$port eq "mim"} continue
        lassign [middle [cell_rect $cell $port]] run_x run_y
        foreach other $keys {
            if {$other eq $port} continue
            lassign [cell_rect $cell $other] ox0 oy0 ox1 oy1
            if {$other ne "mim"} {
                lassign [middle [list $ox0 $oy0 $ox1 $oy1]] ox oy
                set ox0 [expr {$ox - 0.2}]
                set ox1 [expr {$ox + 0.2}]
                set oy0 [expr {$oy - 0.2}]
                set oy1 [expr {$oy + 0.2}]
            }
            if {$ox1 > $run_x - 0.4 && $oy0 < $run_y + 0.4 && $oy1 > $run_y - 0.4} {
                error "$cell: the run of $port to the right passes $other"
            }
        }
    }
}

# Cells in one column beside the core, bottom up. swap sits just above the
# core's runs to Gm1 and Gm4, hold_sw and lag_trim beside vout and v1. A cell
# moves up past the core's runs where a pin, its band or a capacitor would
# meet them.
lassign [core_rect g4n] - - - runs_top
lassign [core_rect vout] - vout_y
set floor [dict create swap [expr {$runs_top + 2.0}]]
dict set floor hold_sw [expr {$vout_y - [lindex [lane hold_sw bbox] 3] - 2.0}]
set column_x [expr {$core_w + 3.0}]
set y [expr {$core_y + 2.0}]
set column_right 0
foreach cell $cells {
    lassign [lane $cell bbox] - - width height
    if {[dict exists $floor $cell]} {
        set y [expr {max($y, [dict get $floor $cell])}]
    }
    set keys [dict keys [dict get $nets $cell]]
    if {[dict exists $lanes($cell) mim]} {
        lappend keys mim
    }
    set extents [lmap key $keys {lrange [cell_rect $cell $key] 1 3}]
    if {[upward $cell]} {
        lappend extents [list $height - [expr {$height + [band $cell]}]]
    } else {
        check_runs $cell $keys
    }
    while {1} {
        set moved 0
        foreach extent $extents {
            lassign $extent py0 - py1
            set past [clear_of [expr {$y + $py0}] [expr {$y + $py1}]]
            if {$past ne ""} {
                set y [expr {$past - $py0 + 0.5}]
                set moved 1
            }
        }
        if {!$moved} break
    }
    if {[flipped $cell]} {
        place_at $cell $cell [expr {$column_x + $width}] $y h
    } else {
        place_at $cell $cell $column_x $y
    }
    set at($cell) [list $column_x $y]
    set y [expr {$y + $height + [band $cell] + 3.0}]
    set column_right [expr {max($column_right, $column_x + $width)}]
}
set top [expr {max($y, $core_y + $core_h) + 2.0}]

# Left spines of the comparator's nets, outside the bank's test lanes
place_at hyst_comp hyst_comp 3.0 $under_y
set at(hyst_comp) [list 3.0 $under_y]
set index 0
foreach net $word_nets {
    set left_spine($net) [expr {-1.0 - $index * $band_pitch}]
    incr index
}
foreach net {icmp cmp hold vss vdd vcm vout} {
    set left_spine($net) [expr {-1.0 - $index * $band_pitch}]
    set left_reach($net) {}
    incr index
}
set left [expr {-1.0 - $index * $band_pitch - 0.5}]

# Spine positions
set spine_x0 [expr {$column_right + 2.0}]
set index 0
foreach net $spines {
    set spine($net) [expr {$spine_x0 + $index * $band_pitch}]
    set reach($net) {}
    incr index
}
set right [expr {$spine_x0 + $index * $band_pitch + 1.0}]

proc via4_at {x y} {
    via via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Cell pins out to their spines on Metal4, straight or through the band
dict for {cell map} $nets {
    lassign $at($cell) cx cy
    lassign [lane $cell bbox] - - - height
    set track [expr {$cy + $height + 1.0}]
    foreach {port net} $map {
        lassign [middle [cell_rect $cell $port]] x y
        set x [expr {$cx + $x}]
        set y [expr {$cy + $y}]
        if {[upward $cell]} {
            stack m3 m5 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
            vwire m5 $x $y $track
            via4_at $x $track
            set y $track
            set track [expr {$track + $band_pitch}]
        } else {
            via3 $x $y
        }
        if {$cell in $under} {
            hwire m4 $y $x $left_spine($net)
            via4_at $left_spine($net) $y
            if {$net ni $word_nets} {
                lappend left_reach($net) $y
            }
        } else {
            hwire m4 $y $x $spine($net)
            via4_at $spine($net) $y
            lappend reach($net) $y
        }
    }
}

# The comparator's nets from the core's left edge
foreach net {icmp vss vdd vcm vout} {
    lassign [core_rect $net] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    hwire m4 $y $left_spine($net) $x0
    via4_at $left_spine($net) $y
    lappend left_reach($net) $y
}

# Core nets from the core's right edge
foreach net $core_nets {
    lassign [core_rect $net] x0 y0 x1 y1
    set y [expr {($y0 + $y1) / 2.0}]
    hwire m4 $y $x1 $spine($net)
    via via4 [expr {$spine($net) - 0.15}] [expr {$y - 0.15}] [expr {$spine($net) + 0.15}] [expr {$y + 0.15}]
    lappend reach($net) $y
}

# Bank lines from the core's left edge, and cmp from the comparator, down
# and under the core
set index 0
foreach net $band_nets {
    set x $left_spine($net)
    set band_y [expr {2.0 + $index * $band_pitch}]
    if {$net in $word_nets} {
        lassign [core_rect $net] x0 y0 x1 y1
        set y [expr {($y0 + $y1) / 2.0}]
        hwire m4 $y $x $x0
        via4_at $x $y
        vwire m5 $x $band_y $y
    } else {
        lappend left_reach($net) $band_y
    }
    via4_at $x $band_y
    hwire m4 $band_y $x $spine($net)
    via4_at $spine($net) $band_y
    lappend reach($net) $band_y
    incr index
}
foreach net [array names left_reach] {
    vwire m5 $left_spine($net) {*}$left_reach($net)
}

# Spines, with the channel's pins at their ends
foreach net $spines {
    set ys $reach($net)
    if {$net in $top_pins} {
        lappend ys [expr {$top - 1.0}]
    }
    if {$net in $bottom_pins} {
        lappend ys 1.0
    }
    if {[llength $ys] < 2} {
        error "net $net reaches its spine only once"
    }
    vwire m5 $spine($net) {*}$ys
    set x $spine($net)
    if {$net in $top_pins} {
        pin $net m5 [expr {$x - 0.15}] [expr {$top - 1.2}] [expr {$x + 0.15}] $top
    }
    if {$net in $bottom_pins} {
        pin $net m5 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 1.2
    }
}

# v1 leaves at the right edge, level with its run from the core. A pin at
# the top took its spine 184 µm up beside vout's and added 39 fF to the
# integrator node, 19 fF of it to vout.
set edge [expr {$spine([lindex $spines end]) + 0.2}]
foreach net $right_pins {
    lassign [core_rect $net] - y0 - y1
    set y [expr {($y0 + $y1) / 2.0}]
    hwire m4 $y $spine($net) [expr {$edge - 0.2}]
    pin $net m4 [expr {$edge - 1.2}] [expr {$y - 0.15}] $edge [expr {$y + 0.15}]
}

# Word, reference and detector pins at the left edge
foreach net $left_pins {
    lassign [core_rect $net] x0 y0 x1 y1
    pin $net m4 $left $y0 $x1 $y1
}

# Inner nets named for probing
foreach {net cell port} {vstep step_ref vstep hold hold_sw hold cmp hyst_comp out} {
    lassign $at($cell) cx cy
    lassign [middle [cell_rect $cell $port]] x y
    box values [expr {$cx + $x}]um [expr {$cy + $y}]um [expr {$cx + $x}]um [expr {$cy + $y}]um
    label $net c m3
}

finish channel
lef write [file join $folder channel.lef] -hide
quit -noprompt
