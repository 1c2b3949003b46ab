# bias_bank: the unit mirror array with its leg switches, word logic and cascode bias

source [file join [file dirname [info script]] common.tcl]
start bias_bank

set unit_type sg13_hv_nmos
set unit_w 1
set unit_l 20

# Legs of parallel units: name, units, drain. In agc mode det gives the
# level detectors' pr diode two units and tim the hold-off timer one.
set legs {
    ref   7  iref
    bias  8  vcp
    cmp   32 legcmp
    g1    7  leg1
    g2    15 leg2
    g4    31 leg4
    q     8  legq
    qt    2  legqt
    rst   8  legrst
    det   2  legdet
    tim   1  legtim
    step  8  legstep
    three 28 t3
    two   28 t2
}

# Series chains from a leg down to vss: name, units, drain
set chains {
    refh 2 iref
    refe 8 iref
    g1h 2 leg1
    g1e 8 leg1
    g2q 4 leg2
    qf  4 legq
    qe  8 legq
}

# Switches, logic and the cascode bias branch: name, type, w, l, drain, gate, source.
# Sdet and Stim are minimum-length thick-oxide switches like the other legs'
# and leak only pA hot while den is low.
set periphery {
    S1      sg13_hv_nmos 0.3  0.45 t1a     en1     leg1
    S2      sg13_hv_nmos 0.3  0.45 t1b     en2     leg2
    S4      sg13_hv_nmos 0.3  0.45 t1c     en4     leg4
    Sq      sg13_hv_nmos 0.3  0.45 t4      testb   legq
    Sqt     sg13_hv_nmos 0.3  0.45 t4      testbuf legqt
    Scmp    sg13_hv_nmos 0.3  0.45 icmp    testbuf legcmp
    Sstep   sg13_hv_nmos 0.3  0.45 istep   testbuf legstep
    Srst    sg13_hv_nmos 0.3  0.45 irst    testbuf legrst
    Sdet    sg13_hv_nmos 0.3  0.45 idet    den     legdet
    Stim    sg13_hv_nmos 0.3  0.45 itimer  den     legtim
    in_a0   sg13_lv_nmos 0.15 0.13 a0b     a0      vss
    in_a1   sg13_lv_nmos 0.15 0.13 a1b     a1      vss
    in_a2   sg13_lv_nmos 0.15 0.13 a2b     a2      vss
    in_test sg13_lv_nmos 0.15 0.13 testb   test    vss
    bn      sg13_lv_nmos 0.15 0.13 testbuf testb   vss
    nor3_a0 sg13_lv_nmos 0.15 0.13 en1     a0b     vss
    nor4_a0 sg13_lv_nmos 0.15 0.13 en1     test    vss
    nor3_a1 sg13_lv_nmos 0.15 0.13 en2     a1b     vss
    nor4_a1 sg13_lv_nmos 0.15 0.13 en2     test    vss
    nand3   sg13_lv_nmos 0.15 0.13 en4     a2b     nand
    nand4   sg13_lv_nmos 0.15 0.13 nand    testb   vss
    Mnt     sg13_lv_nmos 1    2    vcn     vcn     nbottom
    Mnb     sg13_lv_nmos 0.15 40   nbottom vcn     vss
    ip_a0   sg13_lv_pmos 0.15 0.13 a0b     a0      vdd
    ip_a1   sg13_lv_pmos 0.15 0.13 a1b     a1      vdd
    ip_a2   sg13_lv_pmos 0.15 0.13 a2b     a2      vdd
    ip_test sg13_lv_pmos 0.15 0.13 testb   test    vdd
    bp      sg13_lv_pmos 0.15 0.13 testbuf testb   vdd
    nor1_a0 sg13_lv_pmos 0.15 0.13 nor_a0  a0b     vdd
    nor2_a0 sg13_lv_pmos 0.15 0.13 en1     test    nor_a0
    nor1_a1 sg13_lv_pmos 0.15 0.13 nor_a1  a1b     vdd
    nor2_a1 sg13_lv_pmos 0.15 0.13 en2     test    nor_a1
    nand1   sg13_lv_pmos 0.15 0.13 en4     a2b     vdd
    nand2   sg13_lv_pmos 0.15 0.13 en4     testb   vdd
    Mpb     sg13_lv_pmos 0.15 40   pbottom vcp     vdd
    Mpt     sg13_lv_pmos 1    2    vcp     vcp     pbottom
    Mpc     sg13_lv_pmos 0.15 40   pcopy   vcp     vdd
    Mpd     sg13_lv_pmos 1    2    vcn     vcp     pcopy
}

set ports {iref a0 a1 a2 test t1a t1b t1c t2 t3 t4 icmp istep irst den idet itimer vcn vcp vdd vss}

set columns 4
set rows 56
set chain_rows 18
set pitch 2.5

# Parallel legs take point-symmetric pairs of slots in proportion to their
# size, so that every leg is spread over the array with its centroid in the
# middle. Chains fill a block of the two middle columns, which is symmetric.
set chain_first [expr {$rows / 2 - $chain_rows / 2}]
set chain_columns [list [expr {$columns / 2 - 1}] [expr {$columns / 2}]]
proc in_chain_block {column row} {
    global chain_first chain_rows chain_columns
    expr {[lsearch $chain_columns $column] >= 0 && $row >= $chain_first && $row < $chain_first + $chain_rows}
}

for {set column 0} {$column < $columns} {incr column} {
    for {set row -1} {$row <= $rows} {incr row} {
        set slot($column,$row) {dummy vss vss}
    }
}

set fill [dict create {*}[concat {*}[lmap column $chain_columns {list $column 0}]]]
foreach {name count drain} [lsort -stride 3 -index 1 -integer -decreasing $chains] {
    set column ""
    foreach candidate $chain_columns {
        if {[dict get $fill $candidate] + $count <= $chain_rows} {
            set column $candidate
            break
        }
    }
    if {$column eq ""} {
        error "chain $name does not fit in the middle columns"
    }
    set first [expr {$chain_first + [dict get $fill $column]}]
    dict incr fill $column $count
    for {set at 0} {$at < $count} {incr at} {
        set upper [expr {$at == 0 ? $drain : "${name}_$at"}]
        set lower [expr {$at == $count - 1 ? "vss" : "${name}_[expr {$at + 1}]"}]
        set slot($column,[expr {$first + $at}]) [expr {$at % 2 == 0 ? [list chain $upper $lower] : [list chain $lower $upper]}]
        if {$at > 0} {
            lappend jumpers [list $column [expr {$first + $at - 1}] [expr {$at % 2 == 1 ? "right" : "left"}]]
        }
    }
}

set halves {}
for {set row 0} {$row < $rows / 2} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {![in_chain_block $column $row]} {
            lappend halves [list $column $row]
        }
    }
}
proc mirror {place} {
    global columns rows
    lassign $place column row
    return [list [expr {$columns - 1 - $column}] [expr {$rows - 1 - $row}]]
}
proc take {place net} {
    global slot
    set slot([join $place ,]) [list unit $net vss]
}

set odd {}
foreach {name count drain} $legs {
    set pairs($name) [expr {$count / 2}]
    set given($name) 0
    if {$count % 2} {
        lappend odd $drain
    }
}
# an odd count of odd legs leaves the last one's mirror slot a dummy
if {[llength $odd] % 2} {
    lappend odd ""
}
set spare [expr {[llength $halves] - [llength $odd] / 2}]
foreach {name count drain} $legs {
    incr spare [expr {-$pairs($name)}]
}
if {$spare < 0} {
    error "the array has too few slots"
}

# Spare pairs first, at the ends of the outer columns
set next $spare
while {1} {
    set best ""
    foreach {name count drain} $legs {
        if {$given($name) < $pairs($name)} {
            set due [expr {($given($name) + 0.5) / $pairs($name)}]
            if {$best eq "" || $due < $best_due} {
                set best $name
                set best_due $due
                set best_drain $drain
            }
        }
    }
    if {$best eq ""} break
    set place [lindex $halves $next]
    incr next
    take $place $best_drain
    take [mirror $place] $best_drain
    incr given($best)
}
foreach {first second} $odd {
    set place [lindex $halves $next]
    incr next
    take $place $first
    if {$second ne ""} {
        take [mirror $place] $second
    }
}

# Columns
set order {iref vss vcp legcmp leg1 leg2 leg4 legq legqt legrst legdet legtim legstep t3 t2}
set unit_width [mos_width $unit_type $unit_w $unit_l]
set base 32.0
proc unit_y {row} {
    global base pitch
    expr {$base + ($row + 1) * $pitch}
}

set x 1.0
set blocked {}
for {set column 0} {$column < $columns} {incr column} {
    set used {}
    for {set row 0} {$row < $rows} {incr row} {
        lassign $slot($column,$row) kind left right
        foreach net [list $left $right] {
            if {[lsearch $order $net] >= 0} {
                dict set used $net $row
            }
        }
    }
    set nets [lmap net $order {expr {$net in {iref vss} || [dict exists $used $net] ? $net : [continue]}}]
    set x0 [expr {$x + 1.0 + 0.7 * [llength $nets]}]
    set cx [expr {$x0 + $unit_width / 2.0}]
    set at 0
    foreach net $nets {
        set track($column,$net) [expr {$x0 - 1.0 - 0.7 * $at}]
        incr at
    }
    set left_strip [expr {$cx - $unit_l / 2.0 - 0.19}]
    set right_strip [expr {$cx + $unit_l / 2.0 + 0.19}]
    set right_jumper [expr {$right_strip + 0.6}]
    set right_vss [expr {$right_strip + 1.3}]
    set left_jumper [expr {$left_strip - 0.6}]

    for {set row -1} {$row <= $rows} {incr row} {
        set name unit_${column}_$row
        set y [unit_y $row]
        mos $name $unit_type $unit_w $unit_l $cx $y
        lassign $slot($column,$row) kind left right
        if {$kind eq "dummy"} {
            diode $name left top
            diode $name right bottom
        } elseif {[lsearch $order $left] >= 0} {
            set to $track($column,$left)
            rect m2 [expr {$to - 0.2}] [expr {$y - 0.15}] $left_strip [expr {$y + 0.15}]
            via via2 [expr {$to - 0.15}] [expr {$y - 0.15}] [expr {$to + 0.15}] [expr {$y + 0.15}]
        }
        if {$right eq "vss"} {
            rect m2 $right_strip [expr {$y - 0.15}] [expr {$right_vss + 0.2}] [expr {$y + 0.15}]
            via via2 [expr {$right_vss - 0.15}] [expr {$y - 0.15}] [expr {$right_vss + 0.15}] [expr {$y + 0.15}]
        }

        # Gates, joined up each run of units
        if {$kind ne "dummy"} {
            if {[lindex $slot($column,[expr {$row - 1}]) 0] eq "dummy"} {
                set y_gate [gate $name bottom]
                hwire m3 $y_gate $cx $track($column,iref)
            }
            if {[lindex $slot($column,[expr {$row + 1}]) 0] ne "dummy"} {
                set top [expr {[strap $name top] - 0.145}]
                set bottom [expr {[unit_y [expr {$row + 1}]] - $unit_w / 2.0 - 0.22 + 0.145}]
                rect m2 [expr {$cx - 0.4}] $top [expr {$cx + 0.4}] $bottom
            }
        }
    }

    foreach jumper $jumpers {
        lassign $jumper at row side
        if {$at != $column} continue
        set strip [expr {$side eq "left" ? $left_strip : $right_strip}]
        set to [expr {$side eq "left" ? $left_jumper : $right_jumper}]
        set y0 [unit_y $row]
        set y1 [unit_y [expr {$row + 1}]]
        foreach y [list $y0 $y1] {
            rect m2 [expr {min($strip, $to) - 0.15}] [expr {$y - 0.15}] [expr {max($strip, $to) + 0.15}] [expr {$y + 0.15}]
        }
        rect m2 [expr {$to - 0.15}] $y0 [expr {$to + 0.15}] $y1
    }

    # Substrate ties
    set y_low [expr {[unit_y -1] - 1.4}]
    set y_high [expr {[unit_y $rows] + 1.0}]
    foreach tie [list $track($column,vss) $right_vss] {
        rect ptap [expr {$tie - 0.22}] $y_low [expr {$tie + 0.22}] $y_high
        rect ptapc [expr {$tie - 0.15}] [expr {$y_low + 0.1}] [expr {$tie + 0.15}] [expr {$y_high - 0.1}]
        rect m1 [expr {$tie - 0.2}] $y_low [expr {$tie + 0.2}] $y_high
        stack m1 m3 [expr {$tie - 0.15}] [expr {$y_low + 0.2}] [expr {$tie + 0.15}] [expr {$y_low + 0.5}]
    }
    set track($column,vss_right) $right_vss
    set top_of($column,vss_right) $rows
    dict for {net row} $used {
        set top_of($column,$net) $row
    }
    set top_of($column,iref) [expr {$rows - 1}]
    set top_of($column,vss) [expr {[dict exists $used vss] ? [dict get $used vss] : -1}]
    lappend column_nets $column [concat $nets vss_right]
    set x [expr {$right_vss + 0.9}]
}
set array_right $x
set blocked {}

# Channel, array nets at the top
set channel_nets [concat [lrange $order 0 end] {t1a t1b t1c t4 icmp istep irst idet itimer en1 en2 en4 testb testbuf
    a0 a1 a2 test den a0b a1b a2b nor_a0 nor_a1 nand vcn pbottom pcopy nbottom vdd}]
set channel_top [expr {[unit_y -1] - 2.6}]
set at 0
foreach net $channel_nets {
    set level($net) [expr {$channel_top - 0.7 * $at}]
    incr at
}
set channel_bottom [expr {$channel_top - 0.7 * ($at - 1)}]
set level(vss_right) $level(vss)

# Every Metal3 object that rises into the channel is kept as {x bottom} and
# fills its x from bottom upwards. A riser is clear of it when they are apart
# in x or the riser stops below it.
foreach {column nets} $column_nets {
    foreach net $nets {
        set x $track($column,$net)
        set net_level $level($net)
        vwire m3 $x $net_level [unit_y $top_of($column,$net)] [expr {[unit_y -1] - 1.0}]
        via3 $x $net_level
        lappend blocked [list $x [expr {$net_level - 0.2}]]
    }
}

proc clear {points} {
    global blocked
    foreach point $points {
        lassign $point x top
        foreach other $blocked {
            lassign $other other_x bottom
            if {abs($x - $other_x) < 0.75 && $top > $bottom - 0.6} {return 0}
        }
    }
    return 1
}
proc rise {net x y} {
    global level
    vwire m3 $x $y $level($net)
    via3 $x $level($net)
}

# Periphery rows. Small devices are drawn without the generator's vias, which
# break the rules at minimum size, and Metal1 pads take each terminal out to a
# stack. The long devices get a row of their own, so that the small ones fit
# between their risers.
set bare {viasrc 0 viadrn 0 viagate 0}
proc periphery_row {entries row} {
    global bare level blocked mos_at
    set segments {}
    set x 2.0
    set kind_now ""
    foreach {name type w l drain gate_net source} $entries {
        set kind [expr {[string match *pmos $type] ? "p" : "n"}]
        if {$kind ne $kind_now} {
            if {$kind_now ne ""} {
                lappend segments [list $kind_now $segment_start [expr {$x - 1.0}] $tie_riser $reach]
                set x [expr {$x + 3.0}]
            }
            set kind_now $kind
            set segment_start $x
            set reach 0.7
            set tie_riser [expr {$x + 0.5}]
            set tie_net [expr {$kind eq "p" ? "vdd" : "vss"}]
            while {![clear [list [list $tie_riser [expr {$level($tie_net) + 0.2}]]]]} {
                set tie_riser [expr {$tie_riser + 0.1}]
            }
            lappend blocked [list $tie_riser [expr {$row - 3.0}]]
            set x [expr {$tie_riser + 1.2}]
        }

        # A gate strap over the full length of a long device comes too close
        # to the source and drain contacts, so long devices get a short one
        set options [expr {$l > 10 ? [concat $bare polycov 20] : $bare}]
        set width [mos_width $type $w $l {*}$options]
        set offset [expr {$l / 2.0 + 0.19}]
        while {1} {
            set cx [expr {$x + $width / 2.0}]
            set risers [list [expr {$cx - $offset - 0.55}] $cx [expr {$cx + $offset + 0.55}]]
            set points [lmap riser $risers net [list $drain $gate_net $source] {
                list $riser [expr {$level($net) + 0.2}]
            }]
            if {[clear $points]} break
            set x [expr {$x + 0.1}]
        }
        foreach riser $risers {
            lappend blocked [list $riser [expr {$row - 1.0}]]
        }

        mos $name $type $w $l $cx $row {*}$options
        set reach [expr {max($reach, [lindex $mos_at($name) 4] / 2.0)}]
        foreach {side net riser} [list left $drain [lindex $risers 0] right $source [lindex $risers 2]] {
            set strip [strip $name $side]
            set inner [expr {$side eq "left" ? $strip + 0.08 : $strip - 0.08}]
            rect m1 [expr {min($inner, $riser - 0.15)}] [expr {$row - 0.105}] [expr {max($inner, $riser + 0.15)}] [expr {$row + 0.105}]
            stack m1 m3 [expr {$riser - 0.15}] [expr {$row - 0.15}] [expr {$riser + 0.15}] [expr {$row + 0.15}]
            rise $net $riser $row
        }
        set top [expr {$row + [lindex $mos_at($name) 4] / 2.0}]
        set bottom [expr {$row - [lindex $mos_at($name) 4] / 2.0}]
        rect m1 [expr {$cx - 0.2}] [expr {$top - 0.15}] [expr {$cx + 0.2}] [expr {$top + 0.6}]
        rect m1 [expr {$cx - 0.2}] [expr {$bottom - 0.3}] [expr {$cx + 0.2}] [expr {$bottom + 0.15}]
        stack m1 m3 [expr {$cx - 0.15}] [expr {$top + 0.2}] [expr {$cx + 0.15}] [expr {$top + 0.5}]
        rise $gate_net $cx [expr {$top + 0.35}]
        set x [expr {$x + $width + 2.0}]
    }
    lappend segments [list $kind_now $segment_start [expr {$x - 1.0}] $tie_riser $reach]
    return $segments
}

set short {}
set long {}
foreach {name type w l drain gate_net source} $periphery {
    if {$l > 10} {
        lappend long $name $type $w $l $drain $gate_net $source
    } else {
        lappend short $name $type $w $l $drain $gate_net $source
    }
}
set upper_row [expr {$channel_bottom - 4.0}]
set lower_row [expr {$upper_row - 5.5}]
set rows_drawn [list $lower_row [periphery_row $long $lower_row] $upper_row [periphery_row $short $upper_row]]

# Row ties
set right $array_right
foreach {row segments} $rows_drawn {
    set tie_y [expr {$row - 2.2}]
    foreach segment $segments {
        lassign $segment kind x0 x1 riser reach
        set tie [expr {$kind eq "p" ? "ntap" : "ptap"}]
        set net [expr {$kind eq "p" ? "vdd" : "vss"}]
        rect $tie $x0 [expr {$tie_y - 0.22}] $x1 [expr {$tie_y + 0.22}]
        rect ${tie}c [expr {$x0 + 0.1}] [expr {$tie_y - 0.15}] [expr {$x1 - 0.1}] [expr {$tie_y + 0.15}]
        rect m1 $x0 [expr {$tie_y - 0.2}] $x1 [expr {$tie_y + 0.2}]
        stack m1 m3 [expr {$riser - 0.15}] [expr {$tie_y - 0.15}] [expr {$riser + 0.15}] [expr {$tie_y + 0.15}]
        rise $net $riser $tie_y

        # The well covers the tallest device's own well. Where a 1 µm pMOS
        # stood 0.11 µm above it, Magic wrote nBuLay over each such step, and
        # two steps 2.0 µm apart counted as NBL.d.
        if {$kind eq "p"} {
            rect nwell [expr {$x0 - 0.6}] [expr {$tie_y - 0.8}] [expr {$x1 + 0.6}] [expr {$row + $reach}]
        }
        set right [expr {max($right, $x1 + 1.0)}]
    }
}

# Channel tracks and ports
foreach net $channel_nets {
    hwire m4 $level($net) 0.6 [expr {$right - 0.6}]
}
foreach net $ports {
    set y $level($net)
    pin $net m4 0.4 [expr {$y - 0.15}] [expr {$right - 0.4}] [expr {$y + 0.15}]
}

set lanes [dict create]
foreach net $ports {
    dict set lanes $net $level($net)
}
write_lanes bias_bank $lanes

finish bias_bank
quit -noprompt
