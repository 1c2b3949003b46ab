# Complex gains, the bandpass fit and the largest level of the level bench

source [file join $here .. scripts level.tcl]

# {frequency re im} of K (w0/Q) s / (s^2 + (w0/Q) s + w0^2)
proc biquad_point {frequency f0 q gain} {
    set ratio [expr {double($frequency) / $f0}]
    set real_part [expr {1 - $ratio ** 2}]
    set imaginary_part [expr {$ratio / $q}]
    set scale [expr {$gain * $ratio / $q / ($real_part ** 2 + $imaginary_part ** 2)}]
    return [list $frequency [expr {$scale * $imaginary_part}] [expr {$scale * $real_part}]]
}

# Times on steps of 1 us with a jitter of 0.3 us, and values of
# mean + amplitude cos(wt + phase), with a third harmonic
proc cosine_record {frequency amplitude phase {mean 0.6} {count 8000}} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set times {}
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * 1e-6 + ($i > 0 && $i < $count ? 0.3e-6 * sin(7.0 * $i) : 0.0)}]
        lappend times $time
        lappend values [expr {$mean + $amplitude * cos($omega * $time + $phase) + 0.1 * $amplitude * cos(3 * $omega * $time)}]
    }
    return [list $times $values]
}

# A wrdata file of time, vin and vout through a complex gain {re im}
proc write_tone {path frequency amplitude gain} {
    lassign $gain re im
    set magnitude [expr {hypot($re, $im)}]
    set phase [expr {atan2($im, $re)}]
    set omega [expr {2 * acos(-1) * $frequency}]
    set channel [open $path w]
    for {set i 0} {$i <= 6000} {incr i} {
        set time [expr {$i * 1e-6}]
        puts $channel [format "%.9e %.9e %.9e" $time [expr {0.6 + $amplitude * sin($omega * $time)}] \
            [expr {0.6 + $magnitude * $amplitude * sin($omega * $time + $phase)}]]
    }
    close $channel
}

proc rounded {values {digits 4}} {
    return [lmap value $values {format %.${digits}f $value}]
}

test tones-about-f0 {the tones lie 1.18 below and above f0, to 0.01 Hz} -body {
    level::tones 1400
} -result {1186.44 1400.00 1652.00}

test tones-no-frequency {an f0 that is no frequency is refused} -body {
    list [catch {level::tones 0}] [catch {level::tones abc}] [catch {level::tones nan}]
} -result {1 1 1}

test phasor-known {a tone of known amplitude and phase on a large mean reads as its phasor} -body {
    lassign [cosine_record 1400 0.02 0.5] times values
    rounded [level::phasor $times $values 1400] 6
} -result {0.017552 0.009589}

test phasor-sine {a sine reads with its imaginary part negative} -body {
    lassign [cosine_record 1400 0.01 [expr {-acos(-1) / 2}]] times values
    lassign [level::phasor $times $values 1400 2] re im
    list [expr {abs($re) < 1e-8}] [format %.6f $im]
} -result {1 -0.010000}

test phasor-too-short {a record shorter than the periods read fails} -body {
    lassign [cosine_record 1400 0.01 0.0 0.6 2000] times values
    level::phasor $times $values 1400 4
} -returnCodes error -match glob -result {*shorter than 4 periods}

test phasor-arguments {unpaired values, no frequency or a part period is refused} -body {
    lassign [cosine_record 1400 0.01 0.0] times values
    list [catch {level::phasor $times [lrange $values 1 end] 1400}] [catch {level::phasor $times $values 0}] \
        [catch {level::phasor $times $values 1400 2.5}]
} -result {1 1 1}

test gain-known {vout over vin of a file is the gain it was written with} -body {
    set path [makeFile {} level_known_gain.txt]
    write_tone $path 1400 0.0141 [list [expr {2 * cos(0.5)}] [expr {2 * sin(0.5)}]]
    rounded [level::gain $path 1400]
} -result {1.7552 0.9589}

test gain-garbled {a garbled waveform file fails} -body {
    level::gain [file join $here cases level_wave_garbled.txt] 1400 1
} -returnCodes error -match glob -result {*line 3: '6.00#000000e-01' is not a number}

test gain-two-columns {a waveform file without vin fails} -body {
    set path [makeFile "0 0.6\n1e-6 0.61\n2e-6 0.62\n" level_two_columns.txt]
    level::gain $path 1400 1
} -returnCodes error -match glob -result {*2 columns where 3 were expected}

test fit-known {three points of a biquad give its f0, Q and gain} -body {
    rounded [dict values [level::fit_bandpass [lmap frequency [level::tones 1400] {biquad_point $frequency 1400 4 1.1}]]]
} -result {1400.0000 4.0000 1.1000}

test fit-known-off-centre {points all on one side of a low-Q biquad give it too} -body {
    set fit [level::fit_bandpass [lmap frequency {400 900 1300} {biquad_point $frequency 1250 1.5 0.8}]]
    rounded [list [dict get $fit f0] [dict get $fit q] [dict get $fit gain]]
} -result {1250.0000 1.5000 0.8000}

test fit-swapped {the points in another order give the same fit} -body {
    set points [lmap frequency [level::tones 1367.69] {biquad_point $frequency 1330 3.6 1.02}]
    lmap order {{0 1 2} {2 0 1} {1 2 0} {2 1 0}} {
        rounded [dict values [level::fit_bandpass [lmap index $order {lindex $points $index}]]] 6
    }
} -result {{1330.000000 3.600000 1.020000} {1330.000000 3.600000 1.020000} {1330.000000 3.600000 1.020000} {1330.000000 3.600000 1.020000}}

test fit-more-points {five points of a biquad give the same fit as three} -body {
    rounded [dict values [level::fit_bandpass [lmap frequency {1000 1200 1400 1600 1900} {biquad_point $frequency 1400 4 1.1}]]]
} -result {1400.0000 4.0000 1.1000}

test fit-short {fewer than three points fail} -body {
    lmap points [list {} [list [biquad_point 1200 1400 4 1] [biquad_point 1600 1400 4 1]]] {
        catch {level::fit_bandpass $points} message
        set message
    }
} -result {{a bandpass fit needs three points or more, not 0} {a bandpass fit needs three points or more, not 2}}

test fit-garbled {a point that is not three numbers fails} -body {
    lmap bad {{1400 1.0} {1400 1.0 abc} {1400 nan 0.1} {1400 1.0 0.1 0.2} {-1400 1.0 0.1}} {
        catch {level::fit_bandpass [list [biquad_point 1200 1400 4 1] $bad [biquad_point 1600 1400 4 1]]} message
        set message
    }
} -match glob -result {{cannot read point*} {cannot read point*} {cannot read point*} {cannot read point*} {*no frequency above 0}}

test fit-same-frequency {two points at one frequency fail} -body {
    level::fit_bandpass [list [biquad_point 1200 1400 4 1] [biquad_point 1200.0 1400 4 1] [biquad_point 1600 1400 4 1]]
} -returnCodes error -result {two points share a frequency}

test fit-no-bandpass {points that no stable bandpass passes through fail} -body {
    list [catch {level::fit_bandpass [lmap frequency {1200 1400 1600} {list $frequency 1.0 0.0}]} flat] $flat \
        [catch {level::fit_bandpass [lmap frequency {1200 1400 1600} {biquad_point $frequency 1400 -4 1}]} growing]
} -match glob -result {1 {the fit's equations are singular} 1}

test figures-shift {a channel 1 % low reads -1 % in f0 and the gain it loses at the old f0} -body {
    set reference [lmap frequency [level::tones 1400] {biquad_point $frequency 1400 4 1}]
    set points [lmap frequency [level::tones 1400] {biquad_point $frequency 1386 3.8 0.98}]
    set figures [level::figures $reference $points]
    set expected [expr {20 * log10(hypot(0, 0) + hypot([lindex [biquad_point 1400.00 1386 3.8 0.98] 1], [lindex [biquad_point 1400.00 1386 3.8 0.98] 2]))}]
    list {*}[rounded [list [dict get $figures shift] [dict get $figures q] [dict get $figures gain] [dict get $figures criterion]]] \
        [expr {abs([dict get $figures change] - $expected) < 1e-9}]
} -result {-1.0000 3.8000 0.9800 0.5000 1}

test figures-no-middle {points that miss the middle tone fail} -body {
    set reference [lmap frequency [level::tones 1400] {biquad_point $frequency 1400 4 1}]
    level::figures $reference [lmap frequency {1186.44 1410.00 1652.00} {biquad_point $frequency 1400 4 1}]
} -returnCodes error -result {no point at the middle tone, 1400.00 Hz}

# A folder as the bench leaves it: the ac points of a channel at 1400 Hz and
# Q 4, and the tones of each level through the same channel with f0 moved
proc write_run {folder shifts} {
    set reference [lmap frequency [level::tones 1400] {biquad_point $frequency 1400 4 1}]
    set text "# frequency_hz re im\n"
    foreach point $reference {
        append text "$point\n"
    }
    makeFile $text level_reference.txt $folder
    set list "# level_mvrms frequency_hz file\n"
    set index 0
    foreach {level shift} $shifts {
        foreach frequency [level::tones 1400] {
            set name level_wave_[incr index]
            set point [biquad_point $frequency [expr {1400 * (1 + $shift / 100.0)}] 4 1]
            write_tone [file join $folder $name] $frequency [expr {$level * sqrt(2) * 1e-3}] [lrange $point 1 2]
            append list "$level $frequency $name\n"
        }
    }
    makeFile $list level_tones.txt $folder
}

test linear-main-crossing {the bench's folder gives each level's figures and the interpolated level} -body {
    set folder [makeDirectory level_crossing]
    write_run $folder {40.000 -3.0 20.000 -1.0}
    level::main $folder
} -output "f0_ac_fit_hz = 1400.0000\nq_ac_fit = 4.0000\ngain_ac_fit = 1.00000\nf0_40p000_hz = 1358.0000\nf0_shift_40p000_pct = -3.0000\nq_40p000 = 4.0000\ngain_40p000 = 1.00000\ngain_change_40p000_db = -0.2506\nf0_20p000_hz = 1386.0000\nf0_shift_20p000_pct = -1.0000\nq_20p000 = 4.0000\ngain_20p000 = 1.00000\ngain_change_20p000_db = -0.0280\nvin_linear_mvrms = 30.000\nvin_linear_lower_bound = 0\n"

test linear-table {the table lists the levels from low to high under the small-signal fit} -body {
    set folder [makeDirectory level_table]
    write_run $folder {40.000 -3.0 20.000 -1.0}
    level::evaluate $folder
    viewFile level_points.txt $folder
} -result "# small-signal fit: f0 1400.0000 Hz, Q 4.0000, gain 1.00000\n# level_mvrms f0_hz q gain gain_change_db\n  20.000   1386.0000   4.0000   1.00000   -0.0280\n  40.000   1358.0000   4.0000   1.00000   -0.2506"

test linear-main-lower-bound {levels all within bounds give the largest as a lower bound, with a note} -body {
    set folder [makeDirectory level_within]
    write_run $folder {10.000 -0.1 20.000 -0.4}
    level::main $folder
} -match glob -output "*\nnote: f0 and the gain at f0 stay within bounds up to the largest level run, so vin_linear_mvrms is a lower bound\nvin_linear_mvrms = 20.000\nvin_linear_lower_bound = 1\n"

test linear-main-below-range {a level past the bounds at the smallest level run gives zero, with a note} -body {
    set folder [makeDirectory level_beyond]
    write_run $folder {5.000 -2.5}
    set result [level::evaluate $folder]
    list [dict get $result linear] [dict get $result kind]
} -result {0 below_range}

test linear-main-short-list {a level with two tones of three fails before any waveform is read} -body {
    set folder [makeDirectory level_short]
    write_run $folder {}
    file copy -force [file join $here cases level_tones_short.txt] [file join $folder level_tones.txt]
    level::main $folder
} -returnCodes error -match glob -result {*level_tones.txt: 2 tones at 40.000 mVrms where 3 were expected}

test linear-main-garbled-reference {a garbled list of ac points fails} -body {
    set folder [makeDirectory level_garbled_reference]
    file copy -force [file join $here cases level_reference_garbled.txt] [file join $folder level_reference.txt]
    level::main $folder
} -returnCodes error -match glob -result {*level_reference.txt: cannot read point '1367.69 1.0022214475e+00'}

test linear-main-garbled-wave {a garbled waveform in the folder fails} -body {
    set folder [makeDirectory level_garbled_wave]
    write_run $folder {20.000 -1.0}
    file copy -force [file join $here cases level_wave_garbled.txt] [file join $folder level_wave_2]
    level::main $folder
} -returnCodes error -match glob -result {*is not a number}

test linear-main-missing {a folder without the ac points fails} -body {
    level::main [makeDirectory level_empty]
} -returnCodes error -match glob -result {no points file*}

# A stand-in for the three transients of a level: f0 falls 2 % at 42 mVrms as
# the level squared, Q and gain stay
proc square_shift {level} {
    lappend ::asked $level
    set reference [lmap frequency [level::tones 1400] {biquad_point $frequency 1400 4 1}]
    set f0 [expr {1400 * (1 - 0.02 * ($level / 42.0) ** 2)}]
    return [dict get [level::figures $reference [lmap frequency [level::tones 1400] {biquad_point $frequency $f0 4 1}]] criterion]
}

test linear-search-known {the search from 50 mVrms finds 42 mVrms within 0.2 % in four levels or fewer} -body {
    set ::asked {}
    lassign [level::search square_shift] levels criteria
    lassign [thd::largest_level $levels $criteria 1.0] level kind
    list [lindex $::asked 0] [expr {[llength $::asked] <= 4}] [expr {abs($level / 42.0 - 1) < 0.002}] $kind
} -result {50.000 1 1 crossing}

test linear-search-range {a criterion that stays under 1 ends the search at 150 mVrms, as a lower bound} -body {
    lassign [level::search {apply {level {expr {0.1 * $level / 150.0}}}}] levels criteria
    list $levels [thd::largest_level $levels $criteria 1.0]
} -result {{50.000 150.000} {150.000 above_range}}

test linear-search-count {the search runs four levels at most} -body {
    set ::asked {}
    level::search {apply {level {lappend ::asked $level; expr {0.5 * ($level / 43.0) ** 2 + 0.5 * ($level / 43.0) ** 8}}}}
    set ::asked
} -result {50.000 18.525 38.213 42.516}
