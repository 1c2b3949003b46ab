# Decoding the first test code and the two-period time

source [file join $here .. scripts testcode.tcl]

# A tester's view of one run: clock, a 10-bit word shifted on rising edges, hold, and vout as a sine
proc test_run {code frequency {step 0.5e-6} {stop 4e-3} {hold_fall 0.5e-3} {word_start 3.0e-3}} {
    set period 10e-6
    set rows {}
    set omega [expr {2 * acos(-1) * $frequency}]
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set phase [expr {fmod($time, $period) / $period}]
        set clock [expr {$phase < 0.5 ? 1.2 : 0.0}]
        set bit_index [expr {int(floor(($time - $word_start) / $period))}]
        set valid [expr {$bit_index >= 0 && $bit_index < 10 ? 1.2 : 0.0}]
        set sdo [expr {$valid > 0 ? 1.2 * (($code >> (9 - $bit_index)) & 1) : 0.0}]
        set hold [expr {$time < $hold_fall ? 1.2 : 0.0}]
        set vout [expr {$time < $hold_fall ? 0.6 : 0.6 + 0.03 * sin($omega * ($time - $hold_fall))}]
        lappend rows [list $time $vout 0.6 $hold $clock $sdo $valid]
    }
    return $rows
}

proc testcode::main_output {folder} {
    set channel [open |[list [info nameofexecutable] [file join $::here .. scripts testcode.tcl] $folder] r]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

proc write_run {folder rows {f0 1400.0} {t_test 0.0}} {
    set channel [open [file join $folder testmode.txt] w]
    puts $channel "time v(vout) v(vcm) v(xdut.hold) v(clk) v(sdo) v(sdo_valid)"
    foreach row $rows {puts $channel $row}
    close $channel
    makeFile "$f0 $t_test" testmode_f0.txt $folder
}

test code-known {a word of 143 decodes MSB first, with the window of a 1400 Hz vout} -body {
    set folder [makeDirectory code_known]
    write_run $folder [test_run 143 1400.0]
    testcode::main $folder
} -output "code = 143\ntwo_period_counts = 142.857\nf0_code_hz = 1398.60\nt_code_ms = 3.0998\ncode_err_counts = 0.143\nf0_err_pct = -0.100\n"

test code-bit-order {an asymmetric word catches a reversed bit order} -body {
    set folder [makeDirectory code_order]
    write_run $folder [test_run 0b0000000011 1400.0]
    lindex [split [testcode::main_output $folder] \n] 0
} -result {code = 3}

test code-sign {a slow vout gives a negative count error and a low f0 against a faster bandpass f0} -body {
    set folder [makeDirectory code_sign]
    write_run $folder [test_run 130 1400.0] 1600.0
    set lines [split [testcode::main_output $folder] \n]
    list [lindex $lines 4] [lindex $lines 5]
} -result {{code_err_counts = -12.857} {f0_err_pct = -3.846}}

test code-no-word {a run with sdo_valid low throughout fails} -body {
    set folder [makeDirectory code_none]
    write_run $folder [test_run 143 1400.0 0.5e-6 2.5e-3]
    testcode::main $folder
} -returnCodes error -result {sdo_valid never rises}

test code-no-oscillation {a vout that stops crossing vcm fails} -body {
    set folder [makeDirectory code_still]
    write_run $folder [test_run 143 300.0]
    testcode::main $folder
} -returnCodes error -match glob -result {vout crosses vcm*}

test code-garbled {a short row fails} -body {
    set folder [makeDirectory code_garbled]
    file copy -force [file join $here cases garbled_testmode.txt] [file join $folder testmode.txt]
    makeFile "1400 0" testmode_f0.txt $folder
    testcode::main $folder
} -returnCodes error -match glob -result {*columns where 7 were expected}

test code-missing-f0 {a missing bandpass f0 fails} -body {
    set folder [makeDirectory code_no_f0]
    testcode::main $folder
} -returnCodes error -match glob -result {no file *testmode_f0.txt}
