# First test-mode code, read from sdo as a tester would, against vout's own period and the bandpass f0

source [file join [file dirname [info script]] waveform.tcl]

namespace eval testcode {}

# Bits sampled at falling clock edges while sdo_valid is high, MSB first.
# Returns {code t_end}, t_end being the fall of sdo_valid after the first word.
proc testcode::first_code {times clock sdo valid threshold {bits 10}} {
    set starts [waveform::crossings $times $valid $threshold rise]
    if {[llength $starts] == 0} {
        error "sdo_valid never rises"
    }
    set start [lindex $starts 0]
    set ends [waveform::crossings $times $valid $threshold fall $start]
    if {[llength $ends] == 0} {
        error "sdo_valid rises at $start s and never falls"
    }
    set end [lindex $ends 0]
    set code 0
    set count 0
    foreach edge [waveform::crossings $times $clock $threshold fall $start] {
        if {$edge > $end} break
        set code [expr {2 * $code + ([waveform::value_at $times $sdo $edge] > $threshold)}]
        incr count
    }
    if {$count != $bits} {
        error "sdo_valid is high for $count falling clock edges, not $bits"
    }
    return [list $code $end]
}

# Two-period time of vout about vcm after hold falls: the mean over the first
# two windows of rising crossings and of falling crossings
proc testcode::two_period_time {times difference from} {
    set rising [waveform::crossings $times $difference 0.0 rise $from]
    set falling [waveform::crossings $times $difference 0.0 fall $from]
    if {[llength $rising] < 4 || [llength $falling] < 4} {
        error "vout crosses vcm [llength $rising] times up and [llength $falling] times down after hold, 4 of each are needed"
    }
    set windows {}
    foreach crossings [list $rising $falling] {
        lappend windows [expr {[lindex $crossings 2] - [lindex $crossings 0]}]
        lappend windows [expr {[lindex $crossings 3] - [lindex $crossings 1]}]
    }
    return [expr {([tcl::mathop::+ {*}$windows]) / 4.0}]
}

# Mean clock period from its rising edges
proc testcode::clock_period {times clock threshold} {
    set edges [waveform::crossings $times $clock $threshold rise]
    if {[llength $edges] < 2} {
        error "the clock has [llength $edges] rising edges"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

proc testcode::main {folder} {
    set reference [file join $folder testmode_f0.txt]
    if {![file readable $reference]} {
        error "no file $reference"
    }
    set channel [open $reference r]
    set words [string trim [read $channel]]
    close $channel
    if {[llength $words] != 2 || ![string is double -strict [lindex $words 0]] || ![string is double -strict [lindex $words 1]]} {
        error "$reference: cannot read '$words'"
    }
    lassign $words f0_bandpass t_test

    set table [waveform::read_table [file join $folder testmode.txt] 7]
    set times [dict get $table 0]
    set clock [waveform::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set threshold [expr {$high / 2.0}]
    if {$high <= 0} {
        error "the clock never rises"
    }

    lassign [testcode::first_code $times $clock [waveform::column $table v(sdo)] [waveform::column $table v(sdo_valid)] $threshold] code t_end
    set holds [waveform::crossings $times [waveform::column $table v(xdut.hold)] $threshold fall $t_test]
    if {[llength $holds] == 0} {
        error "hold never falls after test entry"
    }
    set difference [lmap out [waveform::column $table v(vout)] cm [waveform::column $table v(vcm)] {expr {$out - $cm}}]
    set window [testcode::two_period_time $times $difference [lindex $holds 0]]
    set period [testcode::clock_period $times $clock $threshold]
    set expected [expr {$window / $period}]
    set f0_code [expr {2.0 / ($code * $period)}]

    puts "code = $code"
    puts [format "two_period_counts = %.3f" $expected]
    puts [format "f0_code_hz = %.2f" $f0_code]
    puts [format "t_code_ms = %.4f" [expr {($t_end - $t_test) * 1e3}]]
    puts [format "code_err_counts = %.3f" [expr {$code - $expected}]]
    puts [format "f0_err_pct = %.3f" [expr {100.0 * ($f0_code / $f0_bandpass - 1)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/testcode.tcl FOLDER"
        exit 2
    }
    if {[catch {testcode::main [lindex $argv 0]} message]} {
        puts stderr "testcode: $message"
        exit 1
    }
}
