# Shared drawing procs for the layout scripts, in microns

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Metal grown around each cut layer, below and above, so that the cuts that
# Magic writes keep the kit's enclosures (TopVia1 needs 0.42 of TopMetal1)
array set via_metals {
    via1 {m1 0.06 m2 0.06}
    via2 {m2 0.06 m3 0.06}
    via3 {m3 0.06 m4 0.06}
    via4 {m4 0.06 m5 0.06}
    via5 {m5 0.12 m6 0.45}
    via6 {m6 0.45 m7 0.45}
}

proc via {type x0 y0 x1 y1} {
    global via_metals
    foreach {metal grow} $via_metals($type) {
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
        via [lindex $levels $at] $x0 $y0 $x1 $y1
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
    file mkdir $folder
    gds write $folder/$cell.gds
}

proc start {cell} {
    drc off
    snap internal
    units microns
    load $cell -silent
    box values 0 0 0 0
}
