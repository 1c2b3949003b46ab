# Device rows, tracks and spines for the hand-placed analog cells

# Rows of kit devices with Metal3 tracks laid over them. Source, drain and
# gate reach the tracks on Metal2 risers, and nets that span rows, or leave
# the cell, meet on Metal2 spines at the right, where the pins sit on top.

set row_bare {viasrc 0 viadrn 0 viagate 0}
set track_pitch 0.7
set risers {}
set row_ends {}
set wells {}

# Entries {name kind w l drain gate source}, kind naming a device type variable
proc devices {entries} {
    lmap {name kind w l drain gate source} $entries {
        list $name [set ::$kind] $w $l $drain $gate $source
    }
}

# Size of a device cell and its terminals, from the generator's labels
proc shape {cell} {
    global shapes
    if {[info exists shapes($cell)]} {
        return $shapes($cell)
    }
    set top [cellname list self]
    load $cell -silent
    select top cell
    lassign [box values] x0 y0 x1 y1
    set terminals {}
    foreach terminal {D S G} {
        findlabel $terminal
        lassign [box values] lx0 ly0 lx1 ly1
        dict set terminals $terminal [list $lx0 $ly0]
    }
    load $top -silent
    set shapes($cell) [list $x0 $y0 $x1 $y1 $terminals]
    return $shapes($cell)
}

proc via_at {type x y} {
    via $type [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}] 0.05
}

# Nets that reach more than one row, or leave the cell, run to a spine
proc spine_nets {rows ports} {
    set seen [dict create]
    foreach entries $rows {
        foreach net [lsort -unique [concat {*}[lmap device $entries {lrange $device 4 6}]]] {
            dict incr seen $net
        }
    }
    set nets [concat $ports vdd vss]
    dict for {net count} $seen {
        if {$count > 1} {
            lappend nets $net
        }
    }
    return [lsort -unique $nets]
}

proc kind {type} {
    expr {[string match *pmos $type] ? "p" : "n"}
}

# Tap strip of one segment of a row, with its riser at the left end
proc segment {kind x0 x1 y_tap well_net} {
    set tap [expr {$kind eq "p" ? "ntap" : "ptap"}]
    rect $tap $x0 [expr {$y_tap - 0.22}] $x1 [expr {$y_tap + 0.22}]
    rect ${tap}c [expr {$x0 + 0.1}] [expr {$y_tap - 0.15}] [expr {$x1 - 0.1}] [expr {$y_tap + 0.15}]

    # Metal1 a little past the tap, so that the bounding box takes in its implant
    rect m1 [expr {$x0 - 0.03}] [expr {$y_tap - 0.25}] [expr {$x1 + 0.03}] [expr {$y_tap + 0.25}]
    via_at via1 [expr {$x0 + 0.4}] $y_tap
    return [list [expr {$kind eq "p" ? $well_net : "vss"}] [list [expr {$x0 + 0.4}] $y_tap]]
}

# One row from y_base up: tap strips, devices, and the tracks over them.
# Devices are lists {name type w l drain gate source}, and each run of one
# kind is a segment with its own tap. Returns the top of the row.
proc row {devices x_start y_base {well_net vdd}} {
    global row_bare track_pitch risers row_ends wells spines

    # cells first, for the row height
    set cells {}
    set below 0
    foreach device $devices {
        lassign $device name type w l
        set cell [device $type w $w l $l {*}$row_bare]
        lassign [shape $cell] x0 y0 x1 y1
        set below [expr {max($below, -$y0)}]
        lappend cells $cell
    }
    set y_tap [expr {$y_base + 0.22}]
    set cy [expr {$y_tap + 0.22 + 0.6 + $below}]

    # devices, with their risers 0.6 out from the strips
    set net_risers {}
    set segments {}
    set kind_now ""
    set x $x_start
    set top $cy
    foreach device $devices cell $cells {
        lassign $device name type w l drain gate source
        if {[kind $type] ne $kind_now} {
            if {$kind_now ne ""} {
                set x_end [expr {$x - 0.15}]
                lappend segments [list $kind_now $segment_start $x_end]
                set x [expr {$x_end + 1.4}]
            }
            set kind_now [kind $type]
            set segment_start $x
            set x [expr {$x + 0.9}]
        }
        lassign [shape $cell] x0 y0 x1 y1 terminals
        lassign [dict get $terminals D] dx
        lassign [dict get $terminals S] sx
        lassign [dict get $terminals G] gx gy
        set origin [expr {$x - $dx + 0.8}]
        place $cell $name [expr {$origin + $x0}] [expr {$cy + $y0}]

        foreach {terminal_x net} [list $dx $drain $sx $source] {
            set strip [expr {$origin + $terminal_x}]
            set riser [expr {$terminal_x < 0 ? $strip - 0.6 : $strip + 0.6}]
            rect m1 [expr {min($strip, $riser) - 0.13}] [expr {$cy - 0.08}] [expr {max($strip, $riser) + 0.13}] [expr {$cy + 0.08}]
            via_at via1 $riser $cy
            lappend net_risers $net [list $riser $cy]
        }

        # gate contacts on both ends, the upper one taken to Metal2
        set gate_x [expr {$origin + $gx}]
        set gate_y [expr {$cy + $gy}]
        set half [expr {max(0.13, $l / 2.0 - 0.02)}]
        rect m1 [expr {$gate_x - $half}] [expr {$gate_y - 0.08}] [expr {$gate_x + $half}] [expr {$gate_y + 0.3}]
        via_at via1 $gate_x [expr {$gate_y + 0.45}]
        rect m1 [expr {$gate_x - $half}] [expr {$cy - $gy - 0.28}] [expr {$gate_x + $half}] [expr {$cy - $gy + 0.08}]
        lappend net_risers $gate [list $gate_x [expr {$gate_y + 0.45}]]
        set top [expr {max($top, $gate_y + 0.65, $cy + $y1)}]
        set x [expr {$origin + $sx + 0.6 + 0.2 + 0.35}]
    }
    set x_end [expr {$x - 0.15}]
    lappend segments [list $kind_now $segment_start $x_end]

    foreach item $segments {
        lassign $item kind x0 x1
        lappend net_risers {*}[segment $kind $x0 $x1 $y_tap $well_net]
        if {$kind eq "p"} {
            set well [list [expr {$x0 - 0.4}] [expr {$y_base - 0.4}] [expr {$x1 + 0.4}] [expr {$top + 0.1}]]

            # a well joins the one of the row below when both rows are one segment
            if {[llength $segments] == 1 && [llength $wells]} {
                lassign [lindex $wells end] net below_well row_index single
                if {$net eq $well_net && $row_index == [llength $row_ends] && $single} {
                    lassign $below_well wx0 wy0 wx1 wy1
                    set well [list [expr {min($wx0, [lindex $well 0])}] $wy0 [expr {max($wx1, [lindex $well 2])}] [lindex $well 3]]
                    set wells [lrange $wells 0 end-1]
                }
            }
            lappend wells [list $well_net $well [expr {[llength $row_ends] + 1}] [expr {[llength $segments] == 1}]]
        }
    }

    # Tracks over the row itself, packed from the left. The risers have their
    # own x, so they may run up or down to a track.
    set spans [dict create]
    foreach {net point} $net_risers {
        lassign $point rx
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $rx)}] [expr {max($high, $rx)}]]
        } else {
            dict set spans $net [list $rx $rx]
        }
    }
    set ends {}
    set track_of [dict create]
    set order [lsort -real -index 0 [lmap net [dict keys $spans] {list [lindex [dict get $spans $net] 0] $net}]]
    foreach item $order {
        set net [lindex $item 1]
        lassign [dict get $spans $net] low high
        if {$net in $spines} {
            set high 1e6
        }
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.9 > $low} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $track $high
        }
        dict set track_of $net $track
    }
    foreach net [dict keys $spans] {
        set y [expr {$y_base + 0.35 + $track_pitch * [dict get $track_of $net]}]
        set xs {}
        foreach {riser_net point} $net_risers {
            if {$riser_net ne $net} continue
            lassign $point rx ry
            rect m2 [expr {$rx - 0.2}] [expr {min($ry, $y) - 0.2}] [expr {$rx + 0.2}] [expr {max($ry, $y) + 0.2}]
            via_at via2 $rx $y
            lappend xs $rx
        }
        if {$net in $spines} {
            lappend risers $net [list $y $xs]
        } else {
            hwire m3 $y {*}$xs
        }
    }
    lappend row_ends $x_end
    return [expr {max($top + 0.4, $y_base + $track_pitch * [llength $ends])}]
}

# Spines at the right and the port pins above them. Returns the lanes dict.
proc spines {ports y_top} {
    global risers row_ends wells
    set x [expr {[tcl::mathfunc::max {*}$row_ends] + 0.6}]

    set channels {}
    foreach {net entry} $risers {
        dict lappend channels $net $entry
    }
    set lanes [dict create]
    set level 0
    dict for {net entries} $channels {
        set ys {}
        foreach entry $entries {
            lassign $entry y xs
            via_at via2 $x $y
            hwire m3 $y {*}$xs $x
            lappend ys $y
        }
        if {$net in $ports} {
            set pin_y [expr {$y_top + 0.5 + 1.1 * ($level % 2)}]
            incr level
            lappend ys $pin_y
            via_at via2 $x $pin_y
            set box [list [expr {$x - 0.35}] [expr {$pin_y - 0.35}] [expr {$x + 0.35}] [expr {$pin_y + 0.35}]]
            pin $net m3 {*}$box
            dict set lanes $net $box
        }
        vwire m2 $x {*}$ys
        set x [expr {$x + 0.7}]
    }
    foreach well $wells {
        rect nwell {*}[lindex $well 1]
    }
    return $lanes
}

# Moves the drawing so that its bounding box starts at 0 0, and the lanes with it
proc to_origin {lanes} {
    select top cell
    lassign [box values] x0 y0
    select area
    move to 0um 0um
    select clear
    dict for {net box} $lanes {
        lassign $box bx0 by0 bx1 by1
        dict set lanes $net [lmap value [list [expr {$bx0 - $x0}] [expr {$by0 - $y0}] [expr {$bx1 - $x0}] [expr {$by1 - $y0}]] {
            format %.3f $value
        }]
    }
    return $lanes
}

set nmos sg13_lv_nmos
set pmos sg13_lv_pmos
set hv_nmos sg13_hv_nmos
set hv_pmos sg13_hv_pmos
