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
