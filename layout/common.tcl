# Shared drawing procs for the layout scripts, in microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Metal grown around each cut layer, below and above, so that the cuts that
# Magic writes keep the kit's enclosures (TopVia1 needs 0.42 of TopMetal1)
array set via_metals {
    via1 {m1 0 m2 0}
    via2 {m2 0 m3 0}
    via3 {m3 0 m4 0}
    via4 {m4 0 m5 0}
    via5 {m5 0.12 m6 0.45}
    via6 {m6 0.45 m7 0.45}
}

proc via {type x0 y0 x1 y1 {extra 0}} {
    global via_metals
    foreach {metal grow} $via_metals($type) {
        set grow [expr {$grow + $extra}]
        rect $metal [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    rect $type $x0 $y0 $x1 $y1
}

# Contacts from diffusion or poly up to a metal, as a stack
proc stack {from to x0 y0 x1 y1} {
    set levels {m1 via1 m2 via2 m3 via3 m4 via4 m5 via5 m6 via6 m7}
    set first [lsearch $levels $from]
    set last [lsearch $levels $to]
    for {set at [expr {$first + 1}]} {$at < $last} {incr at 2} {
        via [lindex $levels $at] $x0 $y0 $x1 $y1 0.05
    }
}

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# A kit device as a cell of its own, made once for each set of sizes
proc device {type args} {
    set parameters [magic::gencell_defaults $type sg13g2 [dict create {*}$args]]
    catch {set parameters [sg13g2::${type}_check $parameters]}
    return [magic::gencell_makecell sg13g2::$type {*}$parameters]
}

# Places a cell with the lower left corner of its turned bounding box at x y
proc place {cell name x y {orient 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell $orient
    identify $name
    select clear
}

# MOSFET centred at cx cy, with its terminals kept in mos_at. The generator
# puts source and drain on Metal2 strips 0.2 wide at the left and right, and
# the gate on Metal2 straps across the top and bottom.
proc mos {name type w l cx cy args} {
    global mos_at mos_size
    set cell [device $type w $w l $l {*}$args]
    if {![info exists mos_size($cell)]} {
        place $cell $name 0 0
        lassign [extent $name] x0 y0 x1 y1
        set mos_size($cell) [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        select cell $name
        delete
    }
    lassign $mos_size($cell) width height
    place $cell $name [expr {$cx - $width / 2.0}] [expr {$cy - $height / 2.0}]
    set mos_at($name) [list $cx $cy $w $l $height]
}

proc mos_width {type w l args} {
    global mos_size
    set cell [device $type w $w l $l {*}$args]
    if {![info exists mos_size($cell)]} {
        mos probe $type $w $l 0 0 {*}$args
        select cell probe
        delete
    }
    return [lindex $mos_size($cell) 0]
}

proc strip {name side} {
    global mos_at
    lassign $mos_at($name) cx cy w l
    set offset [expr {$l / 2.0 + 0.19}]
    return [expr {$side eq "left" ? $cx - $offset : $cx + $offset}]
}

proc strap {name side} {
    global mos_at
    lassign $mos_at($name) cx cy w l
    set offset [expr {$w / 2.0 + 0.22}]
    return [expr {$side eq "top" ? $cy + $offset : $cy - $offset}]
}

proc centre {name} {
    global mos_at
    return [lrange $mos_at($name) 0 1]
}

# Source or drain strip to a Metal3 track at height y
proc drop {name side y} {
    global mos_at
    set x [strip $name $side]
    via via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]

    # A strip this short is under the Metal2 minimum area, so it gets a pad outward
    lassign $mos_at($name) cx cy w l
    if {$w < 1.5} {
        set outer [expr {$side eq "left" ? $x - 0.4 : $x + 0.4}]
        set half [expr {max($w / 2.0 - 0.03, 0.2)}]
        rect m2 [expr {min($x, $outer)}] [expr {$y - $half}] [expr {max($x, $outer)}] [expr {$y + $half}]
    }
}

# Gate strap to a Metal3 track along it
proc gate {name side} {
    lassign [centre $name] x
    set y [strap $name $side]
    via via2 [expr {$x - 0.15}] [expr {$y - 0.125}] [expr {$x + 0.15}] [expr {$y + 0.125}]
    return $y
}

# Gate strap joined to one strip
proc diode {name side strap_side} {
    global mos_at
    lassign $mos_at($name) cx cy w l
    set x [strip $name $side]
    set y [strap $name $strap_side]
    set strip_end [expr {$strap_side eq "top" ? $cy + $w / 2.0 - 0.25 : $cy - $w / 2.0 + 0.25}]
    set inner [expr {$side eq "left" ? $x + 0.5 : $x - 0.5}]
    set outer [expr {$side eq "left" ? $x - 0.1 : $x + 0.1}]
    rect m2 [expr {min($inner, $outer)}] [expr {min($strip_end, $y - 0.145)}] \
        [expr {max($inner, $outer)}] [expr {max($strip_end, $y + 0.145)}]
}

# Wires 0.3 wide through every point given, 0.2 past the last ones
proc hwire {layer y args} {
    set x0 [expr {[tcl::mathfunc::min {*}$args] - 0.2}]
    set x1 [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
    rect $layer $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc vwire {layer x args} {
    set y0 [expr {[tcl::mathfunc::min {*}$args] - 0.2}]
    set y1 [expr {[tcl::mathfunc::max {*}$args] + 0.2}]
    rect $layer [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
}

proc via3 {x y} {
    via via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# Substrate tie strip, vss on Metal1, with a stack up to Metal4 at each x given
proc ptap_strip {x0 x1 y lanes} {
    rect ptap $x0 [expr {$y - 0.22}] $x1 [expr {$y + 0.22}]
    rect ptapc [expr {$x0 + 0.1}] [expr {$y - 0.15}] [expr {$x1 - 0.1}] [expr {$y + 0.15}]
    rect m1 $x0 [expr {$y - 0.2}] $x1 [expr {$y + 0.2}]
    foreach x $lanes {
        stack m1 m4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# Places a cell with its own origin at x y, which stays put whatever the
# cell's extent (a cell read back from GDS can reach past its drawn box)
proc place_at {cell name x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc extent {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

proc finish {cell} {
    set folder [file join [file dirname [info script]] .. build layout]
    select top cell
    drc check
    drc catchup
    set errors [drc list count total]
    puts "$cell: [lrange [box values] 0 end] um, Magic DRC errors $errors"
    foreach {why boxes} [drc listall why] {
        puts "  [llength $boxes]: $why; first at [lindex $boxes 0]"
    }
    file mkdir $folder
    gds write $folder/$cell.gds
}

# Lane positions of a cell, kept next to its GDS for the cells that sit on it
proc write_lanes {cell lanes} {
    select top cell
    dict set lanes bbox [box values]
    select clear
    set folder [file join [file dirname [info script]] .. build layout]
    file mkdir $folder
    set out [open [file join $folder $cell.lanes] w]
    puts $out $lanes
    close $out
}

proc read_lanes {cell} {
    set in [open [file join [file dirname [info script]] .. build layout $cell.lanes]]
    set lanes [read $in]
    close $in
    return $lanes
}

proc start {cell} {
    drc off
    snap internal
    units microns
    load $cell -silent
    box values 0 0 0 0
}
