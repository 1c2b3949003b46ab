# Command bench testmode: the bandpass f0 from benches/ac.sp, then the test-mode transient, on one netlist, corner and seed

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here testcode.tcl]

namespace eval testmode {}

proc testmode::main {} {
    lassign [spice::environment] folder header netlist
    set benches [file join $spice::root benches]

    # bandpass f0, the figure of the f0 row
    set log [spice::run $folder ac [spice::compose [file join $benches ac.sp] $header $netlist $folder]]
    set f0 [spice::value $log f0_hz]

    # Icarus runs once per ngspice process, so the transient has its own
    set log [spice::run $folder testmode [spice::compose [file join $benches testmode.sp] $header $netlist $folder]]
    if {[regexp {Transient op finished} $log]} {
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
