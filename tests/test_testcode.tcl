# Decoding the first test code and the two-period time

source [file join $here .. scripts testcode.tcl]

# A tester's view of one run: a tone on vout before test entry at 1.5 ms,
# hold, vout as a sine, and a 10-bit word on sdo
set t_test 1.5e-3

proc test_run {code frequency args} {
    set options [dict merge {step 0.5e-6 stop 5.5e-3 hold_fall 2.0e-3 word_start 4.5e-3 wiggle 0.0
        amplitude 0.03 late_amplitude {} delay_rise 20e-6 delay_fall 20e-6 inverted 0} $args]
    dict with options {}
    set period 10e-6
    set rows {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set per_period [expr {round($period / $step)}]
    set cycle [expr {1.0 / $frequency}]
    if {$late_amplitude eq ""} {
        set late_amplitude $amplitude
    }
    set count [expr {round($stop / $step)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set clock [expr {$index % $per_period < $per_period / 2 ? 1.2 : 0.0}]
        set bit_index [expr {int(floor(($time - $word_start) / $period))}]
        set valid [expr {$bit_index >= 0 && $bit_index < 10 ? 1.2 : 0.0}]
        set sdo [expr {$valid > 0 ? 1.2 * (($code >> (9 - $bit_index)) & 1) : 0.0}]
        set hold [expr {$time < $hold_fall ? 1.2 : 0.0}]
        if {$time < $::t_test} {
            set vout [expr {0.6 + 0.02 * sin(2 * acos(-1) * 1400.0 * $time)}]
        } elseif {$time < $hold_fall} {
            set vout 0.6
        } else {
            set size [expr {$time - $hold_fall < $cycle ? $amplitude : $late_amplitude}]
            set vout [expr {0.6 + $size * sin($omega * ($time - $hold_fall))}]
        }
        if {$time >= $hold_fall && $time < $hold_fall + 4e-6} {
            set vout [expr {$vout - $wiggle * sin(2 * acos(-1) * 500e3 * ($time - $hold_fall))}]
        }
        # comparator: high from each rising crossing plus its delay to each
        # falling crossing plus its own, low through hold
        set cmp 0.0
        if {$time >= $hold_fall + $delay_rise} {
            set phase [expr {fmod($time - $hold_fall, $cycle)}]
            if {($phase >= $delay_rise && $phase < $cycle / 2 + $delay_fall)
                    || ($phase < $delay_fall - $cycle / 2)} {
                set cmp 1.2
            }
            if {$inverted} {
                set cmp [expr {1.2 - $cmp}]
            }
        }
        lappend rows [list $time $vout 0.6 $hold $clock $sdo $valid $cmp]
    }
    return $rows
}

proc testcode::main_output {folder {f0 1400.0}} {
    set channel [open |[list [info nameofexecutable] [file join $::here .. scripts testcode.tcl] $folder $f0] r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

# A "name = value" line whose value lies within 0.2 of the expected one; the
# sampled comparator edges land up to half a time step off
proc near {line expected} {
    if {![regexp {=\s*(\S+)$} $line -> value] || ![string is double -strict $value]} {
        return $line
    }
    expr {abs($value - $expected) < 0.2 ? 1 : $line}
}

proc write_run {folder rows} {
    set channel [open [file join $folder testmode.txt] w]
    puts $channel "time v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid) v(xdut.cmp_m)"
    foreach row $rows {puts $channel $row}
    close $channel
    makeFile $::t_test testmode_times.txt $folder
}

test code-known {a word of 143 decodes MSB first, with the window of a 1400 Hz vout} -body {
    set folder [makeDirectory code_known]
    write_run $folder [test_run 143 1400.0]
    testcode::main $folder 1400.0
} -output "code = 143\nf0_bandpass_hz = 1400.00\ntwo_period_counts = 142.857\nf0_code_hz = 1398.60\nt_code_ms = 3.0997\ncode_err_counts = 0.143\nf0_err_pct = -0.100\nkick_mv = 30.00\nwindow_mv = 30.00\nlag_us = 20.02\n"

test code-hold-wiggle {a sub-millivolt wiggle across vcm at hold release is no edge} -body {
    set folder [makeDirectory code_wiggle]
    write_run $folder [test_run 143 1400.0 wiggle 0.6e-3]
    lindex [split [testcode::main_output $folder] \n] 2
} -result {two_period_counts = 142.857}

test code-chirp {windows of a vout that speeds up are averaged, and only those before the word} -body {
    set folder [makeDirectory code_chirp]
    set rows {}
    foreach row [test_run 150 1400.0] {
        lassign $row time vout
        if {$time >= 2.0e-3} {
            set elapsed [expr {$time - 2.0e-3}]
            set phase [expr {2 * acos(-1) * (1300.0 * $elapsed + 0.5 * 100.0 / 2.5e-3 * $elapsed ** 2)}]
            set vout [expr {0.6 + 0.03 * sin($phase)}]
        }
        lappend rows [lreplace $row 1 1 $vout]
    }
    write_run $folder $rows
    lindex [split [testcode::main_output $folder] \n] 2
} -result {two_period_counts = 147.886}

test code-bit-order {an asymmetric word catches a reversed bit order} -body {
    set folder [makeDirectory code_order]
    write_run $folder [test_run 0b0000000011 1400.0]
    lindex [split [testcode::main_output $folder] \n] 0
} -result {code = 3}

test code-sign {a slow vout gives a negative count error and a low f0 against a faster bandpass f0} -body {
    set folder [makeDirectory code_sign]
    write_run $folder [test_run 130 1400.0]
    set lines [split [testcode::main_output $folder 1600.0] \n]
    list [lindex $lines 5] [lindex $lines 6]
} -result {{code_err_counts = -12.857} {f0_err_pct = -3.846}}

test code-margin {a small kick that grows, and unequal lags on the two edges, read apart} -body {
    set folder [makeDirectory code_margin]
    write_run $folder [test_run 143 1400.0 amplitude 0.008 late_amplitude 0.024 delay_rise 10e-6 delay_fall 50e-6]
    set lines [split [testcode::main_output $folder] \n]
    list {*}[lrange $lines 7 8] [near [lindex $lines 9] 30.0]
} -result {{kick_mv = 8.00} {window_mv = 24.00} 1}

test code-release-dip {a millivolt dip across vcm as hold falls is neither an edge nor the kick} -body {
    set folder [makeDirectory code_release_dip]
    write_run $folder [test_run 143 1400.0 wiggle 1.5e-3 amplitude 0.01]
    set lines [split [testcode::main_output $folder] \n]
    list [lindex $lines 2] [lindex $lines 7]
} -result {{two_period_counts = 142.857} {kick_mv = 10.00}}

test code-lag-order {the lags of the two edges swapped give the same mean} -body {
    set folder [makeDirectory code_lag_order]
    write_run $folder [test_run 143 1400.0 delay_rise 50e-6 delay_fall 10e-6]
    near [lindex [split [testcode::main_output $folder] \n] 9] 30.0
} -result 1

test code-cmp-inverted {a comparator of the wrong sign lags by half a period} -body {
    set folder [makeDirectory code_inverted]
    write_run $folder [test_run 143 1400.0 inverted 1]
    near [lindex [split [testcode::main_output $folder] \n] 9] -337.14
} -result 1

test code-cmp-still {a comparator that never toggles fails} -body {
    set folder [makeDirectory code_cmp_still]
    set rows [lmap row [test_run 143 1400.0] {lreplace $row 7 7 0.0}]
    write_run $folder $rows
    testcode::main $folder 1400.0
} -returnCodes error -result {cmp rises 0 times after hold falls, 4 are needed}

test code-no-word {a run with sdo_valid low throughout fails} -body {
    set folder [makeDirectory code_none]
    write_run $folder [test_run 143 1400.0 stop 4.0e-3]
    testcode::main $folder 1400.0
} -returnCodes error -result {sdo_valid never rises}

test code-no-oscillation {a vout that stops crossing vcm fails} -body {
    set folder [makeDirectory code_still]
    write_run $folder [test_run 143 300.0]
    testcode::main $folder 1400.0
} -returnCodes error -match glob -result {vout crosses vcm*}

test code-garbled {a short row fails} -body {
    set folder [makeDirectory code_garbled]
    file copy -force [file join $here cases garbled_testmode.txt] [file join $folder testmode.txt]
    makeFile $t_test testmode_times.txt $folder
    testcode::main $folder 1400.0
} -returnCodes error -match glob -result {*line 2: 7 columns where 8 were expected}

test code-missing-times {a missing file of the test entry time fails} -body {
    set folder [makeDirectory code_no_times]
    testcode::main $folder 1400.0
} -returnCodes error -match glob -result {no file *testmode_times.txt}

test code-garbled-times {a test entry time that is no number fails} -body {
    set folder [makeDirectory code_bad_times]
    write_run $folder [test_run 143 1400.0]
    makeFile "1.5e-3 2.0e-3" testmode_times.txt $folder
    testcode::main $folder 1400.0
} -returnCodes error -match glob -result {*cannot read*}

test code-no-f0 {a bandpass f0 that is no frequency fails} -body {
    set folder [makeDirectory code_bad_f0]
    write_run $folder [test_run 143 1400.0]
    lmap f0 {nan 0 -1400 ""} {catch {testcode::main $folder $f0} message; set message}
} -output {} -match glob -result {{*no frequency} {*no frequency} {*no frequency} {*no frequency}}
