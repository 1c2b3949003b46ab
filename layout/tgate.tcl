# Transmission-gate cells: switch columns between an nmos and a pmos row

# Switch devices are 0.3/0.13 and the inverter keeps its 0.15 nmos.
# Devices are drawn bare, with the gate contact toward the channel, and each
# terminal goes out on Metal1 to a Metal2 riser that lands on a Metal3 track.
# A cell sets tracks, columns, ports and full_width before it draws.
set bare {viasrc 0 viadrn 0 viagate 0}
set reach 0.65
set column_pitch 2.0
set track_pitch 0.7

proc rows {} {
    global tracks track_pitch tap_bottom nmos_y track_base pmos_y tap_top height
    set tap_bottom 0.25
    set nmos_y [expr {$tap_bottom + 1.0}]
    set track_base [expr {$nmos_y + 1.2}]
    set pmos_y [expr {$track_base + ([llength $tracks] - 1) * $track_pitch + 1.2}]
    set tap_top [expr {$pmos_y + 1.0}]
    set height [expr {$tap_top + 0.62}]
}

proc track {key} {
    global tracks track_base track_pitch
    return [expr {$track_base + [lsearch -exact $tracks $key] * $track_pitch}]
}

# The generator centres a device on its box, which with one gate contact is
# off the channel, so the device is placed once more with the channel at y
proc device_at {name type w cx y} {
    global bare
    set nmos [string match *nmos $type]
    set toward [expr {$nmos ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set cell [device $type w $w l 0.13 {*}$bare {*}$toward]
    place_at $cell $name $cx $y
    lassign [extent $name] x0 y0 x1 y1
    set channel [expr {$nmos ? $y1 - 0.52 : $y0 + 0.52}]
    select cell $name
    delete
    place_at $cell $name $cx [expr {2 * $y - $channel}]
}

# Source or drain out to its riser
proc terminal {cx y side} {
    global reach
    set sign [expr {$side eq "left" ? -1 : 1}]
    set x [expr {$cx + $sign * $reach}]
    set inner [expr {$cx + $sign * 0.2}]
    rect m1 [expr {min($inner, $x)}] [expr {$y - 0.105}] [expr {max($inner, $x)}] [expr {$y + 0.105}]
    via via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 0.05
    return $x
}

# Risers as wide as the via pads, so no notch is left between two of them
proc riser {x y0 y1} {
    rect m2 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.2}]
}

proc landing {key x} {
    global reach_of
    set y [track $key]
    via via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 0.05
    lappend reach_of($key) $x
}

# Gate contact to its track, dir 1 up from an nmos and -1 down from a pmos
proc gate_to {key cx y dir} {
    set near [expr {$y + $dir * 0.29}]
    set far [expr {$y + $dir * 0.9}]
    rect m1 [expr {$cx - 0.15}] [expr {min($near, $far)}] [expr {$cx + 0.15}] [expr {max($near, $far)}]
    set via_y [expr {$y + $dir * 0.75}]
    via via1 [expr {$cx - 0.15}] [expr {$via_y - 0.15}] [expr {$cx + 0.15}] [expr {$via_y + 0.15}] 0.05
    riser $cx $via_y [track $key]
    landing $key $cx
}

proc transmission_gate {nmos pmos cx left right nmos_gate pmos_gate} {
    global nmos_y pmos_y
    device_at $nmos sg13_lv_nmos 0.3 $cx $nmos_y
    device_at $pmos sg13_lv_pmos 0.3 $cx $pmos_y
    foreach side {left right} key [list $left $right] {
        set x [terminal $cx $nmos_y $side]
        terminal $cx $pmos_y $side
        riser $x $nmos_y $pmos_y
        landing $key $x
    }
    gate_to $nmos_gate $cx $nmos_y 1
    gate_to $pmos_gate $cx $pmos_y -1
}

# Inverter of the control, sources straight out to the tap strips. Its
# output lands on every track named after the control with a b.
proc inverter {control} {
    global reach tracks nmos_y pmos_y tap_bottom tap_top inverter_x
    set inverter_x [expr {$reach + 0.7}]
    device_at MNI sg13_lv_nmos 0.15 $inverter_x $nmos_y
    device_at MPI sg13_lv_pmos 0.3 $inverter_x $pmos_y
    rect m1 [expr {$inverter_x - 0.415}] $tap_bottom [expr {$inverter_x - 0.155}] [expr {$nmos_y + 0.08}]
    rect m1 [expr {$inverter_x - 0.385}] [expr {$pmos_y - 0.08}] [expr {$inverter_x - 0.125}] $tap_top
    set x [terminal $inverter_x $nmos_y right]
    terminal $inverter_x $pmos_y right
    riser $x $nmos_y $pmos_y
    foreach key [lsearch -all -inline $tracks ${control}b*] {
        landing $key $x
    }
    gate_to $control $inverter_x $nmos_y 1
    gate_to ${control}_top $inverter_x $pmos_y -1

    set x [expr {$inverter_x - $reach}]
    riser $x [track $control] [track ${control}_top]
    landing $control $x
    landing ${control}_top $x
}

proc switch_columns {} {
    global columns column_pitch inverter_x last_x
    set cx $inverter_x
    foreach {nmos pmos left right nmos_gate pmos_gate} $columns {
        set cx [expr {$cx + $column_pitch}]
        transmission_gate $nmos $pmos $cx $left $right $nmos_gate $pmos_gate
    }
    set last_x $cx
}

# Ports at the right end, every other one moved over so the pins keep apart
proc channel_tracks {} {
    global tracks ports full_width reach_of reach column_pitch
    global inverter_x last_x pin_x width lanes
    set pin_x [expr {$last_x + $reach + 0.8}]
    set width [expr {$pin_x + 1.9}]
    set first_signal [expr {$inverter_x + $column_pitch - $reach}]
    set lanes [dict create]
    set index 0
    foreach key $tracks {
        set points $reach_of($key)
        set net [string map {_top ""} $key]
        if {$key in $full_width} {
            lappend points $first_signal [expr {$pin_x + 0.4}]
        }
        if {$key in $ports} {
            set x0 [expr {$pin_x + ($index % 2) * 0.9}]
            set y [track $key]
            lappend points [expr {$x0 + 0.4}]
            pin $net m3 $x0 [expr {$y - 0.3}] [expr {$x0 + 0.6}] [expr {$y + 0.3}]
            dict set lanes $net [list $x0 [expr {$y - 0.3}] [expr {$x0 + 0.6}] [expr {$y + 0.3}]]
        }
        hwire m3 [track $key] {*}$points
        incr index
    }
}

# Everything up to the supplies, gated by control and its inverse
proc draw_switches {control} {
    rows
    inverter $control
    switch_columns
    channel_tracks
}

# Ties and supply pins. The tie strip stops short of the edges by its
# implant's margin, so the written cell starts at the origin like the drawn
# one. The substrate tie runs to tie_right, or to the cell width without it.
proc draw_supplies {{tie_right {}}} {
    global width height tap_bottom tap_top pmos_y pin_x lanes
    if {$tie_right eq ""} {
        set tie_right $width
    }
    ptap_strip 0.03 [expr {$tie_right - 0.03}] $tap_bottom {}
    rect m1 0 0 $tie_right [expr {$tap_bottom + 0.2}]
    rect ntap 0.6 [expr {$tap_top - 0.22}] [expr {$width - 0.6}] [expr {$tap_top + 0.22}]
    rect ntapc 0.7 [expr {$tap_top - 0.15}] [expr {$width - 0.7}] [expr {$tap_top + 0.15}]
    rect m1 0.6 [expr {$tap_top - 0.2}] [expr {$width - 0.6}] [expr {$tap_top + 0.2}]
    rect nwell 0 [expr {$pmos_y - 0.8}] $width $height

    set x [expr {$pin_x + 0.3}]
    foreach net {vss vdd} y [list $tap_bottom $tap_top] shift {0.1 -0.1} {
        stack m1 m3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        set box [list [expr {$x - 0.3}] [expr {$y + $shift - 0.3}] [expr {$x + 0.3}] [expr {$y + $shift + 0.3}]]
        pin $net m3 {*}$box
        dict set lanes $net $box
    }
}
