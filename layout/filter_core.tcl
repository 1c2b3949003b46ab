# filter_core: the four OTAs, the bias bank and the capacitor pair as one cell

source [file join [file dirname [info script]] common.tcl]
set folder [file join [file dirname [info script]] .. build layout]
foreach cell {bias_bank wlr_slice wlr_load cap_pair} {
    gds read [file join $folder $cell.gds]
    set lanes($cell) [read_lanes $cell]
}
start filter_core

# OTA stacks: name, slice tails from the bottom, inp, inn, output, loads
set stacks {
    gm1 {t1c t1c t1c t1c t1b t1b t1a} g1in vcm  vout 1
    gm3 {t3 t3 t3 t3}                 vcm  v1   vout 1
    gm2 {t2 t2 t2 t2}                 vout vcm  v1   1
    gm4 {t4}                          g4p  g4n  vout 2
}
set channel_nets {vdd vss vcn vcp t1a t1b t1c t2 t3 t4 vcm g1in g4p g4n}
set word_ports {iref a0 a1 a2 test icmp istep irst den idet itimer}

proc lane {cell net} {
    global lanes
    dict get $lanes($cell) $net
}
set slice_w [lane wlr_slice width]
set slice_h [lane wlr_slice height]
set load_w [lane wlr_load width]
set load_h [lane wlr_load height]
lassign [lane cap_pair bbox] cap_x0 cap_y0 cap_x1 cap_y1
lassign [lane bias_bank bbox] bank_x0 bank_y0 bank_x1 bank_y1
set width [expr {$cap_x1 - $cap_x0}]
set axis [expr {$width / 2.0}]
set gap 3.0

# Bank and channel
set bank_x 2.0
place_at bias_bank bank [expr {$bank_x - $bank_x0}] [expr {-$bank_y0}]
proc bank_y {net} {
    global bank_y0
    expr {[lane bias_bank $net] - $bank_y0}
}
set bank_top [expr {$bank_y1 - $bank_y0}]
set at 0
foreach net $channel_nets {
    set level($net) [expr {$bank_top + 2.5 + 1.0 * $at}]
    incr at
}
set channel_top $level([lindex $channel_nets end])

# Stack frames, Gm2 mirroring Gm3 about the axis
set frame(gm3) [expr {$axis - $gap / 2.0 - $load_w}]
set frame(gm1) [expr {$frame(gm3) - $gap - $load_w}]
set frame(gm2) [expr {2.0 * $axis - $frame(gm3)}]
set frame(gm4) [expr {$axis + $gap / 2.0 + $load_w + $gap}]
set mirrored {gm2}
proc fx {stack x} {
    global frame mirrored
    expr {$stack in $mirrored ? $frame($stack) - $x : $frame($stack) + $x}
}
proc put {cell name stack y} {
    global frame mirrored
    place_at $cell $name $frame($stack) $y [expr {$stack in $mirrored ? "h" : 0}]
}

set tallest 0
foreach {stack tails inp inn out loads} $stacks {
    set tallest [expr {max($tallest, [llength $tails] * $slice_h + $loads * $load_h)}]
}
set ota_top [expr {$channel_top + 3.0 + $tallest}]
set v1_y [expr {$ota_top + 1.5}]
set vout_y [expr {$ota_top + 3.0}]
set wire_y(v1) $v1_y
set wire_y(vout) $vout_y

# Metal5 drop between Metal4 ends
proc drop4 {x y0 y1} {
    vwire m5 $x $y0 $y1
    foreach y [list $y0 $y1] {
        via via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

# OTA stacks
set vout_xs {}
set v1_xs {}
foreach {stack tails inp inn out loads} $stacks {
    set count [llength $tails]
    set bottom [expr {$ota_top - $count * $slice_h - $loads * $load_h}]
    for {set at 0} {$at < $count} {incr at} {
        put wlr_slice ${stack}_slice$at $stack [expr {$bottom + $at * $slice_h}]
    }
    set load_bottom [expr {$bottom + $count * $slice_h}]
    for {set at 0} {$at < $loads} {incr at} {
        put wlr_load ${stack}_load$at $stack [expr {$load_bottom + $at * $load_h}]
    }

    # Tails, one drop for each run of slices on a leg
    set tail_x [fx $stack [lane wlr_slice tail]]
    set offsets {0 1.05 3.55}
    set run 0
    for {set at 0} {$at < $count} {incr at} {
        set net [lindex $tails $at]
        set low [expr {$bottom + $at * $slice_h + [lane wlr_slice tail_low]}]
        set high [expr {$bottom + $at * $slice_h + [lane wlr_slice tail_high]}]
        if {$at > 0 && [lindex $tails [expr {$at - 1}]] eq $net} {
            vwire m4 $tail_x [expr {$low - $slice_h + [lane wlr_slice tail_high] - [lane wlr_slice tail_low]}] $low
        } else {
            set middle [expr {($low + $high) / 2.0}]
            set x [fx $stack [expr {[lane wlr_slice tail] + [lindex $offsets $run]}]]
            hwire m4 $middle $tail_x $x
            drop4 $x $middle $level($net)
            incr run
        }
    }

    # Inputs, supplies and outputs
    foreach net [list $inp $inn] lane_net {inp inn} {
        set x [fx $stack [lane wlr_slice $lane_net]]
        if {$net in {vout v1}} {
            set y [expr {$load_bottom - 1.0}]
            drop4 $x $y $wire_y($net)
            lappend ${net}_xs $x
        } else {
            drop4 $x [expr {$bottom + 1.0}] $level($net)
        }
    }
    foreach net {vdd vss} {
        drop4 [fx $stack [lane wlr_slice $net]] [expr {$bottom + 1.0}] $level($net)
    }
    foreach net {vcn vcp} {
        drop4 [fx $stack [lane wlr_load $net]] [expr {$load_bottom + 1.0}] $level($net)
    }
    set x [fx $stack [lane wlr_load out]]
    drop4 $x [expr {$ota_top - 1.0}] $wire_y($out)
    lappend ${out}_xs $x
}

# Bank outputs and supplies
set bank_nets {vdd vss vcn vcp t1a t1b t1c t2 t3 t4}
set columns [concat [lmap offset {2 3.5 5 6.5 8 9.5 11 12.5} {fx gm1 $offset}] [lmap offset {2 3.5} {fx gm3 $offset}]]
foreach net $bank_nets x $columns {
    drop4 $x [bank_y $net] $level($net)
}

# Capacitor pair, its vss down the axis
set cap_y [expr {$ota_top + 5.5}]
place_at cap_pair cap [expr {-$cap_x0}] [expr {$cap_y - $cap_y0}]
proc cap_rect {net} {
    global cap_x0 cap_y0 cap_y
    lassign [lane cap_pair $net] x0 y0 x1 y1
    list [expr {$x0 - $cap_x0}] [expr {$y0 - $cap_y0 + $cap_y}] [expr {$x1 - $cap_x0}] [expr {$y1 - $cap_y0 + $cap_y}]
}
foreach net {c1 c2} wire {vout v1} {
    lassign [cap_rect $net] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    set y $wire_y($wire)
    rect m6 $x0 [expr {$y + 0.4}] $x1 [expr {$y0 + 1.0}]
    via via5 [expr {$x - 0.5}] [expr {$y + 0.7}] [expr {$x + 0.5}] [expr {$y + 1.7}]
    vwire m5 $x $y [expr {$y + 1.2}]
    via via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lappend ${wire}_xs $x
}
lassign [cap_rect vss] x0 y0 x1 y1
rect m5 [expr {$axis - 0.5}] [expr {$level(vss) - 0.2}] [expr {$axis + 0.5}] [expr {$y0 + 0.5}]
via via4 [expr {$axis - 0.15}] [expr {$level(vss) - 0.15}] [expr {$axis + 0.15}] [expr {$level(vss) + 0.15}]

# Signal wires and channel tracks
set ports {}
foreach net {vout v1} {
    set xs [set ${net}_xs]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    set rect [list [expr {$x0 - 0.2}] [expr {$wire_y($net) - 0.15}] [expr {$x1 + 0.2}] [expr {$wire_y($net) + 0.15}]]
    pin $net m4 {*}$rect
    dict set ports $net $rect
}
foreach net $channel_nets {
    set y $level($net)
    if {$net in {vdd vss vcm g1in g4p g4n}} {
        set rect [list 0.2 [expr {$y - 0.15}] [expr {$width - 0.2}] [expr {$y + 0.15}]]
        pin $net m4 {*}$rect
        dict set ports $net $rect
    } else {
        hwire m4 $y 0.4 [expr {$width - 0.4}]
    }
}

# Word, test, enable and detector ports
foreach net $word_ports {
    set y [bank_y $net]
    set rect [list 0 [expr {$y - 0.15}] [expr {$bank_x + 0.6}] [expr {$y + 0.15}]]
    pin $net m4 {*}$rect
    dict set ports $net $rect
}

# Port rectangles, all on Metal4, for the channel that places the core
write_lanes filter_core $ports
finish filter_core
quit -noprompt
