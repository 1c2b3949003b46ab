# First test-mode code, read from sdo as a tester would, against vout's own period and a given bandpass f0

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

# Zero crossings of a difference that are confirmed by a swing beyond +-band.
# The first swing only sets the state, so the wiggle of vout at hold release,
# a fraction of a millivolt about vcm, is never taken for an edge.
# Returns {rising falling}.
proc testcode::swing_crossings {times difference band from to} {
    set ups [waveform::crossings $times $difference 0.0 rise $from]
    set downs [waveform::crossings $times $difference 0.0 fall $from]
    set rising {}
    set falling {}
    set state unknown
    foreach time $times value $difference {
        if {$time < $from || $time > $to} continue
        if {$value > $band && $state ne "high"} {
            if {$state eq "low"} {lappend rising [testcode::last_before $ups $time]}
            set state high
        } elseif {$value < -$band && $state ne "low"} {
            if {$state eq "high"} {lappend falling [testcode::last_before $downs $time]}
            set state low
        }
    }
    return [list $rising $falling]
}

proc testcode::last_before {crossings time} {
    set found {}
    foreach crossing $crossings {
        if {$crossing > $time} break
        set found $crossing
    }
    return $found
}

# Two-period time of vout about vcm between hold falling and the word: the
# mean of every two-period window of rising and of falling crossings there
proc testcode::two_period_time {times difference from to {band 1e-3}} {
    lassign [testcode::swing_crossings $times $difference $band $from $to] rising falling
    if {[llength $rising] < 3 || [llength $falling] < 3} {
        error "vout crosses vcm [llength $rising] times up and [llength $falling] times down between hold and the word, 3 of each are needed"
    }
    set windows {}
    foreach crossings [list $rising $falling] {
        foreach start [lrange $crossings 0 end-2] end [lrange $crossings 2 end] {
            lappend windows [expr {$end - $start}]
        }
    }
    return [expr {[tcl::mathop::+ {*}$windows] / double([llength $windows])}]
}

# The comparator edges that the meter counts: it ignores the first rising
# edge after hold, counts from the second rising edge to the fourth, and from
# the first falling edge after the second rising edge to the third after it.
# Returns {rising falling}, three edges each.
proc testcode::counted_edges {times cmp threshold from} {
    set rising [waveform::crossings $times $cmp $threshold rise $from]
    if {[llength $rising] < 4} {
        error "cmp rises [llength $rising] times after hold falls, 4 are needed"
    }
    set rising [lrange $rising 1 3]
    set falling [lrange [waveform::crossings $times $cmp $threshold fall [lindex $rising 0]] 0 2]
    if {[llength $falling] < 3} {
        error "cmp falls [llength $falling] times after its counted rising edge, 3 are needed"
    }
    return [list $rising $falling]
}

# Mean delay of edges after the nearest crossing of vout in the same direction
proc testcode::mean_lag {edges crossings} {
    if {[llength $crossings] == 0} {
        error "vout has no crossing to measure the comparator's lag from"
    }
    set lags {}
    foreach edge $edges {
        set nearest [lindex $crossings 0]
        foreach crossing $crossings {
            if {abs($edge - $crossing) < abs($edge - $nearest)} {
                set nearest $crossing
            }
        }
        lappend lags [expr {$edge - $nearest}]
    }
    return [expr {[tcl::mathop::+ {*}$lags] / double([llength $lags])}]
}

# Largest excursion of vout from vcm over a span: the first half period after
# hold (the kick) or the period that opens the first window
proc testcode::window_peak {times difference start period} {
    set peak 0.0
    foreach time $times value $difference {
        if {$time < $start} continue
        if {$time > $start + $period} break
        set peak [expr {max($peak, abs($value))}]
    }
    return $peak
}

# Mean clock period from its rising edges
proc testcode::clock_period {times clock threshold} {
    set edges [waveform::crossings $times $clock $threshold rise]
    if {[llength $edges] < 2} {
        error "the clock has [llength $edges] rising edges"
    }
    return [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
}

proc testcode::main {folder f0_bandpass} {
    if {![string is double -strict $f0_bandpass] || [regexp -nocase {nan|inf} $f0_bandpass] || $f0_bandpass <= 0} {
        error "the bandpass f0 '$f0_bandpass' is no frequency"
    }
    set setup [file join $folder testmode_times.txt]
    if {![file readable $setup]} {
        error "no file $setup"
    }
    set channel [open $setup r]
    set t_test [string trim [read $channel]]
    close $channel
    if {![string is double -strict $t_test]} {
        error "$setup: cannot read '$t_test'"
    }

    set table [waveform::read_table [file join $folder testmode.txt] 8]
    set times [dict get $table 0]
    set clock [waveform::column $table v(clk)]
    set high [tcl::mathfunc::max {*}$clock]
    set threshold [expr {$high / 2.0}]
    if {$high <= 0} {
        error "the clock never rises"
    }

    set valid [waveform::column $table v(sdo_valid)]
    lassign [testcode::first_code $times $clock [waveform::column $table v(sdo)] $valid $threshold] code t_end
    set holds [waveform::crossings $times [waveform::column $table v(xdut.hold)] $threshold fall $t_test]
    if {[llength $holds] == 0} {
        error "hold never falls after test entry"
    }
    set difference [lmap out [waveform::column $table v(vout)] cm [waveform::column $table v(vcm)] {expr {$out - $cm}}]
    set t_word [lindex [waveform::crossings $times $valid $threshold rise] 0]

    # Crossings count from 50 us after hold falls. Hold's own edge and the
    # comparator's start-up move vout and vcm by about a millivolt for a few
    # microseconds there, while the kick's first lobe lasts half a period.
    set hold_fall [lindex $holds 0]
    set settled [expr {$hold_fall + 50e-6}]
    set window [testcode::two_period_time $times $difference $settled $t_word]
    set period [testcode::clock_period $times $clock $threshold]
    set expected [expr {$window / $period}]
    set f0_code [expr {2.0 / ($code * $period)}]

    # margin of the read-out: the kick, the amplitude where counting starts,
    # and how far the counted edges trail vout's crossings
    lassign [testcode::counted_edges $times [waveform::column $table v(xdut.cmp_m)] $threshold $hold_fall] rising falling
    lassign [testcode::swing_crossings $times $difference 1e-3 $settled [lindex $times end]] vout_rising vout_falling
    set lag [expr {([testcode::mean_lag $rising $vout_rising] + [testcode::mean_lag $falling $vout_falling]) / 2.0}]
    set kick [testcode::window_peak $times $difference $hold_fall [expr {$window / 4.0}]]
    set start_peak [testcode::window_peak $times $difference [lindex $rising 0] [expr {$window / 2.0}]]

    puts "code = $code"
    puts [format "f0_bandpass_hz = %.2f" $f0_bandpass]
    puts [format "two_period_counts = %.3f" $expected]
    puts [format "f0_code_hz = %.2f" $f0_code]
    puts [format "t_code_ms = %.4f" [expr {($t_end - $t_test) * 1e3}]]
    puts [format "code_err_counts = %.3f" [expr {$code - $expected}]]
    puts [format "f0_err_pct = %.3f" [expr {100.0 * ($f0_code / $f0_bandpass - 1)}]]
    puts [format "kick_mv = %.2f" [expr {$kick * 1e3}]]
    puts [format "window_mv = %.2f" [expr {$start_peak * 1e3}]]
    puts [format "lag_us = %.2f" [expr {$lag * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/testcode.tcl FOLDER F0_HZ"
        exit 2
    }
    if {[catch {testcode::main {*}$argv} message]} {
        puts stderr "testcode: $message"
        exit 1
    }
}
