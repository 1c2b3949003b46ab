# wlr_load: mirrors, cascodes and output sink of the wide-linear-range OTA

source [file join [file dirname [info script]] common.tcl]
start wlr_load

# Sizes in um, as in the schematic (each device)
set sizes {
    mirror     {type sg13_lv_pmos w 2 l 8}
    diode      {type sg13_lv_pmos w 5 l 1}
    cascode_p  {type sg13_lv_pmos w 5 l 1}
    sink       {type sg13_hv_nmos w 2 l 10}
    cascode_n  {type sg13_lv_nmos w 4 l 2}
}
dict for {device size} $sizes {
    dict with size {
        set ${device}_type $type
        set ${device}_w $w
        set ${device}_l $l
    }
}

proc body_width {kind} {
    upvar #0 ${kind}_type type ${kind}_w w ${kind}_l l
    return [mos_width $type $w $l]
}
proc body_height {kind} {
    upvar #0 ${kind}_w w
    return [expr {$w + 0.74}]
}

# A row of devices of one kind, bottom edge at y, centred on x
proc row {kind names x y gap} {
    upvar #0 ${kind}_type type ${kind}_w w ${kind}_l l
    set width [body_width $kind]
    set count [llength $names]
    set left [expr {$x - ($count * $width + ($count - 1) * $gap) / 2.0 + $width / 2.0}]
    foreach name $names {
        mos $name $type $w $l $left [expr {$y + ($w + 0.74) / 2.0}]
        set left [expr {$left + $width + $gap}]
    }
}

set gap 2.07
set sink_pair [expr {2 * [body_width sink] + 0.9}]
set mirror_row [expr {4 * [body_width mirror] + 3 * 1.5}]
set half [expr {max($sink_pair, $mirror_row) / 2.0}]
set centre [expr {$half + 1.6}]
set width [expr {$centre + $half + 1.6}]

# Rows from the bottom: tap, M10 pair, M11, tap, n-well with M7 and M9, M6 and M8, tap
set tap_bottom 0.6
set sink_y 1.3
set sink_top [expr {$sink_y + [body_height sink]}]
set cascode_n_y [expr {$sink_top + 0.7}]
set cascode_n_top [expr {$cascode_n_y + [body_height cascode_n]}]
set tap_middle [expr {$cascode_n_top + 0.9}]
set well_bottom [expr {$tap_middle + 1.0}]
set upper_y [expr {$well_bottom + 0.6}]
set upper_top [expr {$upper_y + max([body_height diode], [body_height cascode_p])}]
set mirror_y [expr {$upper_top + 0.9}]
set mirror_top [expr {$mirror_y + [body_height mirror]}]
set tap_top [expr {$mirror_top + 0.9}]
set well_top [expr {$tap_top + 0.7}]
set height [expr {$well_top + 0.2}]

# Devices, matched pairs side by side
row sink {M10a M10b} $centre $sink_y 0.9
row cascode_n {M11a} $centre $cascode_n_y $gap
set diode_group [expr {2 * [body_width diode] + $gap}]
set cascode_group [expr {2 * [body_width cascode_p] + $gap}]
set upper_left [expr {$centre - ($diode_group + $cascode_group + 2.6) / 2.0}]
row diode {M7a M7c} [expr {$upper_left + $diode_group / 2.0}] $upper_y $gap
row cascode_p {M9a M9c} [expr {$upper_left + $diode_group + 2.6 + $cascode_group / 2.0}] $upper_y $gap
row mirror {M6a M8a M8b M6b} $centre $mirror_y 1.5

rect nwell 0 $well_bottom $width $well_top

# Lanes on Metal4. The load sits on top of a stack of slices, so its armp,
# armn, vdd and vss lanes continue the slice's and the others keep clear of
# the slice's input lanes at the joint.
set slice [read_lanes wlr_slice]
set taken {}
foreach net {armp armn vdd vss} {
    set lane_$net [dict get $slice $net]
    lappend taken [set lane_$net]
}
lappend taken [dict get $slice inp] [dict get $slice inn]
proc free_lane {preferred} {
    upvar taken taken
    for {set step 0} {$step < 400} {incr step} {
        foreach x [list [expr {$preferred + 0.1 * $step}] [expr {$preferred - 0.1 * $step}]] {
            set near 0
            foreach other $taken {
                if {abs($x - $other) < 1.0} {set near 1}
            }
            if {!$near && $x > 0.5} {
                lappend taken $x
                return $x
            }
        }
    }
    error "no room for a lane near $preferred"
}
foreach {net offset} {midp -19 upperp -17.5 out -9 vcp -4 vcn 2 lower 6 uppern 17.5 midn 19} {
    set lane_$net [free_lane [expr {$centre + $offset}]]
}
set lane_sinkx [free_lane [expr {[strip M10b right] + 0.8}]]
if {$lane_vss > [strip M10b right] - 0.6 || $lane_upperp > [strip M8b left] - 0.6 || $lane_uppern < [strip M8a right] + 0.6} {
    error "the slice's lanes leave no room for the load's own"
}

# Mirror row tracks
set level0 [expr {$mirror_y + 0.75}]
set level1 [expr {$mirror_y + 1.3}]
set level2 [expr {$mirror_y + 1.85}]
hwire m3 $level0 [strip M6a right] [strip M6b left] $lane_vdd
foreach {name side} {M6a right M8a left M8b right M6b left} {
    drop $name $side $level0
}
via3 $lane_vdd $level0

foreach {name side net level} {M6a left midp level1 M6b right midn level1
                               M8a right upperp level2 M8b left uppern level2} {
    set y [set $level]
    set x [set lane_$net]
    hwire m3 $y [strip $name $side] $x
    drop $name $side $y
    via3 $x $y
}

# Mirror gates, armp below and armn above so that their tracks never meet
foreach name {M6a M8a} {
    set y_armp_gate [gate $name bottom]
}
foreach name {M8b M6b} {
    set y_armn_gate [gate $name top]
}
hwire m3 $y_armp_gate [lindex [centre M6a] 0] [lindex [centre M8a] 0] $lane_armp
via3 $lane_armp $y_armp_gate
hwire m3 $y_armn_gate [lindex [centre M8b] 0] [lindex [centre M6b] 0] $lane_armn
via3 $lane_armn $y_armn_gate

# Upper row, one Metal3 track per net
set tracks {
    armp   {M7a left}
    midp   {M7a right}
    armn   {M7c right}
    midn   {M7c left}
    out    {M9a left}
    upperp {M9a right}
    lower  {M9c right}
    uppern {M9c left}
}
set offset 0.9
foreach {net ends} $tracks {
    set y [expr {$upper_y + $offset}]
    set upper_track($net) $y
    set xs [list [set lane_$net]]
    foreach {name side} $ends {
        drop $name $side $y
        lappend xs [strip $name $side]
    }
    hwire m3 $y {*}$xs
    via3 [set lane_$net] $y
    set offset [expr {$offset + 0.6}]
}
if {$offset - 0.6 + 0.2 > min($diode_w, $cascode_p_w) + 0.34} {
    error "the upper row is too short for its tracks"
}

diode M7a left bottom
diode M7c right bottom
foreach name {M9a M9c} {
    set y_vcp [gate $name bottom]
}
hwire m3 $y_vcp $lane_vcp [lindex [centre M9a] 0] [lindex [centre M9c] 0]
via3 $lane_vcp $y_vcp

# Output cascode
set y [expr {$cascode_n_y + 1.1}]
hwire m3 $y [strip M11a left] $lane_out
drop M11a left $y
via3 $lane_out $y

set y [expr {$cascode_n_y + 1.8}]
hwire m3 $y [strip M11a right] $lane_sinkx
drop M11a right $y
via3 $lane_sinkx $y
set y_sinkx_upper $y

set y_vcn [gate M11a bottom]
hwire m3 $y_vcn [lindex [centre M11a] 0] $lane_vcn
via3 $lane_vcn $y_vcn

# Sink mirror
diode M10a left top
set sink_centre [lindex [centre M10a] 1]
foreach name {M10a M10b} {
    set y_lower [gate $name top]
}
hwire m3 $y_lower [lindex [centre M10a] 0] [lindex [centre M10b] 0] $lane_lower
via3 $lane_lower $y_lower

hwire m3 $sink_centre [strip M10a right] [strip M10b left] $lane_vss
drop M10a right $sink_centre
drop M10b left $sink_centre
via3 $lane_vss $sink_centre

hwire m3 $sink_centre [strip M10b right] $lane_sinkx
drop M10b right $sink_centre
via3 $lane_sinkx $sink_centre

# Internal lanes
set y_upper_top [expr {$upper_y + 6.0}]
foreach net {midp midn upperp uppern} {
    vwire m4 [set lane_$net] $upper_track($net) $level2
}
vwire m4 $lane_lower $y_lower $upper_track(lower)
vwire m4 $lane_sinkx $sink_centre $y_sinkx_upper

# Ties
foreach y [list $tap_bottom $tap_middle] {
    ptap_strip 0 $width $y $lane_vss
}
rect ntap 0.6 [expr {$tap_top - 0.22}] [expr {$width - 0.6}] [expr {$tap_top + 0.22}]
rect ntapc 0.7 [expr {$tap_top - 0.15}] [expr {$width - 0.7}] [expr {$tap_top + 0.15}]
rect m1 0.6 [expr {$tap_top - 0.2}] [expr {$width - 0.6}] [expr {$tap_top + 0.2}]
stack m1 m4 [expr {$lane_vdd - 0.15}] [expr {$tap_top - 0.15}] [expr {$lane_vdd + 0.15}] [expr {$tap_top + 0.15}]

# Ports on full-height lanes
foreach net {armp armn out vcn vcp vdd vss} {
    set x [set lane_$net]
    pin $net m4 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] $height
}

set lanes [dict create width $width height $height]
foreach net {armp armn out vcn vcp vdd vss} {
    dict set lanes $net [set lane_$net]
}
write_lanes wlr_load $lanes

finish wlr_load
quit -noprompt
