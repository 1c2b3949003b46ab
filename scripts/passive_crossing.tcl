# Reruns a bench deck that signoff sim wrote with the capacitor and resistor
# corners swapped to the other extreme, in plain ngspice

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval crossing {}

# Replaces the corner of one kit library section, which must be there
proc crossing::swap_section {deck library old new} {
    set pattern "(\\.lib \\S*/$library) $old\\M"
    if {![regexp -line $pattern $deck]} {
        error "no section $old of $library in the deck"
    }
    regsub -line $pattern $deck "\\1 $new" deck
    return $deck
}

# usage: tclsh passive_crossing.tcl RUN_FOLDER OUT_FOLDER CAP RES
# RUN_FOLDER is a corner folder of a bench written by signoff sim
proc crossing::main {run_folder out_folder cap res} {
    set deck [spice::read_file [file join $run_folder run.sp]]
    if {![regexp -line {cornerCAP\.lib (cap_\w+)} $deck -> old_cap] || ![regexp -line {cornerRES\.lib (res_\w+)} $deck -> old_res]} {
        error "no capacitor or resistor section in $run_folder/run.sp"
    }
    set deck [swap_section $deck cornerCAP.lib $old_cap cap_$cap]
    set deck [swap_section $deck cornerRES.lib $old_res res_$res]
    file mkdir $out_folder
    foreach name {cells.spice} {
        file copy -force [file join $run_folder $name] $out_folder
    }
    set init [file join [file dirname [file dirname [file dirname $run_folder]]] spice .spiceinit]
    if {![file readable $init]} {
        error "no .spiceinit at $init"
    }
    file copy -force $init $out_folder
    spice::write_file [file join $out_folder run.sp] "* passives at cap_$cap and res_$res\n$deck"
    set status [catch {exec sh -c "cd '$out_folder' && exec ngspice -b run.sp > run.log 2>&1"}]
    set log [spice::read_file [file join $out_folder run.log]]
    if {$status || [regexp -line {^Error|failed!} $log]} {
        error "ngspice failed in $out_folder, see run.log"
    }
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            puts "$name = $value"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    crossing::main {*}$argv
}
