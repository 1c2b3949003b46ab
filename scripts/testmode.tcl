# Command bench testmode: the test-mode transient and the bandpass f0 of benches/ac.sp side by side, on one netlist, corner and seed

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here testcode.tcl]

namespace eval testmode {}

proc testmode::main {} {
    lassign [spice::environment] folder header netlist
    set benches [file join $spice::root benches]

    # The bandpass f0 (the figure of the f0 row) runs beside the transient.
    # Icarus runs once per ngspice process, so the transient has its own.
    set jobs {}
    foreach name {testmode ac} {
        lappend jobs $name [spice::compose [file join $benches $name.sp] $header $netlist $folder]
    }
    set logs [spice::run_all $folder $jobs 2]
    set f0 [spice::value [dict get $logs ac] f0_hz]
    if {[regexp {Transient op finished} [dict get $logs testmode]]} {
        puts "note: the operating point of the test-mode run converged only by the transient fallback"
    }
    testcode::main $folder $f0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {testmode::main} message]} {
        puts stderr "testmode: $message"
        exit 1
    }
}
