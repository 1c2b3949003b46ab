# THD and the largest level within the bound

source [file join $here .. scripts thd.tcl]

proc tone {frequency amplitude third {phase 0.3} {count 20000} {step 1e-6}} {
    set times {}
    set values {}
    set omega [expr {2 * acos(-1) * $frequency}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$i * $step}]
        lappend times $time
        lappend values [expr {0.6 + $amplitude * sin($omega * $time) + $third * sin(3 * $omega * $time + $phase)}]
    }
    return [list $times $values]
}

test thd-known-3pct {a 3 % third harmonic reads 3 %} -body {
    lassign [tone 1400 0.03 0.0009] times values
    format %.3f [thd::percent $times $values 1400]
} -result 3.000

test thd-pure-tone {a clean tone reads near zero} -body {
    lassign [tone 1400 0.03 0.0] times values
    expr {[thd::percent $times $values 1400] < 0.01}
} -result 1

test thd-uneven-steps {uneven time steps give the same answer} -body {
    lassign [tone 1400 0.03 0.0006] times values
    set kept_times {}
    set kept_values {}
    foreach time $times value $values index [lsearch -all $times *] {
        if {$index % 3 != 1} {lappend kept_times $time; lappend kept_values $value}
    }
    format %.2f [thd::percent $kept_times $kept_values 1400]
} -result 2.00

test thd-too-short {a record shorter than the window fails} -body {
    lassign [tone 1400 0.03 0.0 0.3 1000] times values
    thd::percent $times $values 1400
} -returnCodes error -match glob -result {*shorter than*}

test level-interpolated {the 2 % crossing is interpolated between levels} -body {
    lassign [thd::largest_level {10 20 40} {0.5 1.0 3.0} 2.0] level kind
    list [format %.1f $level] $kind
} -result {30.0 crossing}

test level-any-order {levels given high to low give the same crossing} -body {
    lassign [thd::largest_level {40 20 10} {3.0 1.0 0.5} 2.0] level kind
    list [format %.1f $level] $kind
} -result {30.0 crossing}

test level-first-crossing {a THD that dips again above the first crossing does not count} -body {
    lassign [thd::largest_level {10 20 30 40} {0.5 2.5 1.0 1.5} 2.0] level kind
    list [format %.2f $level] $kind
} -result {17.50 crossing}

test level-below-range {THD over the bound at the smallest level gives zero} -body {
    thd::largest_level {10 20} {2.5 4.0} 2.0
} -result {0 below_range}

test level-above-range {THD within the bound everywhere gives the largest level as a lower bound} -body {
    thd::largest_level {20 10} {0.4 0.2} 2.0
} -result {20 above_range}

test level-unpaired {levels without THD values fail} -body {
    thd::largest_level {10 20} {0.5} 2.0
} -returnCodes error -match glob -result {*pair*}

test thd-main-garbled {a garbled waveform file fails} -body {
    set folder [makeDirectory thd_garbled]
    makeFile "# level_mvrms frequency_hz file\n25 1400 wave.txt\n" thd_levels.txt $folder
    file copy -force [file join $here cases garbled_wave.txt] [file join $folder wave.txt]
    thd::main $folder
} -returnCodes error -match glob -result {*not a number*}

test thd-main-missing {a missing level list fails} -body {
    thd::main [makeDirectory thd_empty]
} -returnCodes error -match glob -result {no level list*}

proc write_levels {folder pairs} {
    set list "# level_mvrms frequency_hz file\n"
    foreach {level third} $pairs {
        lassign [tone 1400 [expr {$level * 1e-3}] [expr {$level * 1e-3 * $third}]] times values
        set channel [open [file join $folder wave_$level.txt] w]
        foreach time $times value $values {puts $channel "$time $value"}
        close $channel
        append list "$level 1400 wave_$level.txt\n"
    }
    makeFile $list thd_levels.txt $folder
}

test thd-main-known {the command prints each level and the crossing} -body {
    set folder [makeDirectory thd_known]
    write_levels $folder {10 0.0001 40 0.0012}
    thd::main $folder
} -output "thd_10_pct = 0.0100\nthd_40_pct = 0.1200\nnote: THD stays within 2 % up to the largest level run, so vin_max_mvrms is a lower bound\nvin_max_mvrms = 40.000\n"

# A stand-in for the transient: THD of a tanh stage, 2 % at 70.7 mVrms
proc square_law {level} {
    lappend ::asked $level
    return [expr {2.0 * ($level / 70.7107) ** 2}]
}

test search-ladder {levels rise from the first by the ratio and stop at the first above the bound} -body {
    set ::asked {}
    lassign [thd::search square_law 10.0 [expr {sqrt(2)}] 10 2.0] levels percents
    list $levels $::asked [format %.4f [lindex $percents end]]
} -result {{10.000 14.142 20.000 28.284 40.000 56.569 80.000} {10.000 14.142 20.000 28.284 40.000 56.569 80.000} 2.5600}

test search-known {the crossing is interpolated linearly between the two levels about it, 69.75 for the true 70.71} -body {
    lassign [thd::search square_law 10.0 [expr {sqrt(2)}] 10 2.0] levels percents
    lassign [thd::largest_level $levels $percents 2.0] level kind
    list [format %.2f $level] $kind
} -result {69.75 crossing}

test search-count {a THD that never passes the bound stops the search after count levels, as a bound} -body {
    set ::asked {}
    lassign [thd::search square_law 1.0 2.0 5 2.0] levels percents
    list $levels [llength $::asked] [thd::largest_level $levels $percents 2.0]
} -result {{1.000 2.000 4.000 8.000 16.000} 5 {16.000 above_range}}

test search-first-over {a THD over the bound at the first level runs that level alone} -body {
    set ::asked {}
    lassign [thd::search square_law 100.0 [expr {sqrt(2)}] 10 2.0] levels percents
    list $::asked [thd::largest_level $levels $percents 2.0]
} -result {100.000 {0 below_range}}

proc reply {level} {
    return $::reply
}

test search-garbled {a THD that is no number fails the search} -body {
    lmap ::reply {abc nan -1.0 {}} {catch {thd::search reply 10.0 2.0 3 2.0} message; set message}
} -match glob -result {{THD at 10.000 mVrms reads*} {THD at 10.000 mVrms reads*} {THD at 10.000 mVrms reads*} {THD at 10.000 mVrms reads*}}

test search-arguments {a ratio of 1 or less, or no levels, is refused} -body {
    list [catch {thd::search square_law 10.0 1.0 5 2.0}] [catch {thd::search square_law 10.0 2.0 0 2.0}] [catch {thd::search square_law 0 2.0 5 2.0}]
} -result {1 1 1}


test thd-main-crossing {a level list that passes 2 % reports the interpolated level} -body {
    set folder [makeDirectory thd_crossing]
    write_levels $folder {20 0.005 40 0.01 80 0.03}
    thd::main $folder
} -output "thd_20_pct = 0.5000\nthd_40_pct = 1.0000\nthd_80_pct = 3.0000\nvin_max_mvrms = 60.000\n"

test thd-main-any-order {a level list written high to low gives the same level} -body {
    set folder [makeDirectory thd_reversed]
    write_levels $folder {80 0.03 40 0.01 20 0.005}
    thd::main $folder
} -output "thd_80_pct = 3.0000\nthd_40_pct = 1.0000\nthd_20_pct = 0.5000\nvin_max_mvrms = 60.000\n"

test thd-main-garbled-list {a level list line without its file fails} -body {
    set folder [makeDirectory thd_garbled_list]
    file copy -force [file join $here cases thd_levels_garbled.txt] [file join $folder thd_levels.txt]
    thd::main $folder
} -returnCodes error -match glob -result {*cannot read '20 1400'}

test bracket-known {three levels from 100 mVrms find the square law's 70.71 mVrms within 0.2 %} -body {
    set ::asked {}
    lassign [thd::bracket square_law 100.0 2.0 8] levels percents
    lassign [thd::largest_level $levels $percents 2.0] level kind
    list $::asked [expr {abs($level / 70.7107 - 1) < 0.002}] $kind
} -result {{100.000 43.478 70.014} 1 crossing}

test bracket-either-side {a first level far under or far over the bound finds the same crossing} -body {
    lmap first {10.0 300.0} {
        lassign [thd::bracket square_law $first 2.0 8] levels percents
        expr {abs([lindex [thd::largest_level $levels $percents 2.0] 0] / 70.7107 - 1) < 0.002}
    }
} -result {1 1}

# A limiter that steepens near the bound: 2 % at 156.52 mVrms
proc steep_law {level} {
    set x [expr {$level / 170.0}]
    return [expr {2.0 * $x ** 2 + 0.5 * $x ** 6}]
}

test bracket-steep {a law that steepens near the bound is found within 0.2 % in five levels or fewer} -body {
    lassign [thd::bracket steep_law 100.0 2.0 8] levels percents
    set level [lindex [thd::largest_level $levels $percents 2.0] 0]
    list [expr {abs($level / 156.5208 - 1) < 0.002}] [expr {[llength $levels] <= 5}]
} -result {1 1}

test next-level-any-order {levels given high to low or low to high lead to the same next level} -body {
    list [thd::next_level {43.478 100.0} {0.7561 4.0} 2.0 10.0 320.0] \
        [thd::next_level {100.0 43.478} {4.0 0.7561} 2.0 10.0 320.0]
} -result {70.015 70.015}

test next-level-one-side {a single level aims 15 % past the bound, in proportion to the level, up or down} -body {
    list [thd::next_level {100.0} {1.0} 2.0 10.0 320.0] [thd::next_level {100.0} {4.0} 2.0 10.0 320.0]
} -result {230.000 43.478}

test next-level-step {a single level far from the bound moves at most four times, and stays in the range} -body {
    list [thd::next_level {50.0} {0.01} 2.0 10.0 320.0] [thd::next_level {100.0} {0.01} 2.0 10.0 320.0] \
        [thd::next_level {100.0} {80.0} 2.0 10.0 320.0] [thd::next_level {30.0} {80.0} 2.0 10.0 320.0]
} -result {200.000 320.000 25.000 10.000}

test next-level-done {straddling levels close enough for a straight line end the search} -body {
    thd::next_level {65.938 70.711} {1.7391 2.0001} 2.0 10.0 320.0
} -result {}

test bracket-above-range {a THD within the bound up to 320 mVrms ends there, as a lower bound} -body {
    thd::bracket {apply {level {expr {1e-4 * $level}}}} 100.0 2.0 8
} -result {{100.000 320.000} {0.01 0.032}}

test bracket-below-range {a THD over the bound at 10 mVrms ends there, below the range} -body {
    lassign [thd::bracket {apply {level {expr {10.0 + $level}}}} 100.0 2.0 8] levels percents
    list [lindex $levels end] [thd::largest_level $levels $percents 2.0]
} -result {10.000 {0 below_range}}

test bracket-count {the search stops after count levels} -body {
    set ::asked {}
    thd::bracket square_law 10.0 2.0 2
    set ::asked
} -result {10.000 40.000}

test bracket-garbled {a THD that is no number fails the bracketing search} -body {
    lmap ::reply {abc nan -1.0 {}} {catch {thd::bracket reply 100.0 2.0 3} message; set message}
} -match glob -result {{THD at 100.000 mVrms reads*} {THD at 100.000 mVrms reads*} {THD at 100.000 mVrms reads*} {THD at 100.000 mVrms reads*}}

test bracket-arguments {a first level outside the range, no levels or no bound is refused} -body {
    list [catch {thd::bracket square_law 5.0 2.0 8}] [catch {thd::bracket square_law 400.0 2.0 8}] \
        [catch {thd::bracket square_law 100.0 2.0 0}] [catch {thd::bracket square_law 100.0 0 8}]
} -result {1 1 1 1}

test next-level-unpaired {levels without THD values fail} -body {
    thd::next_level {10 20} {0.5} 2.0 10.0 320.0
} -returnCodes error -match glob -result {*pair*}
