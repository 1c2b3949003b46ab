# Distortion of the thd bench's transients and the largest input within the THD bound

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] spice.tcl]

namespace eval thd {}

# Amplitude of harmonic k over the last whole periods, trapezoidal Fourier integral
proc thd::harmonic {times values frequency periods k} {
    set t_end [lindex $times end]
    set t_start [expr {$t_end - $periods / double($frequency)}]
    if {$t_start < [lindex $times 0]} {
        error "the waveform is shorter than $periods periods"
    }
    set omega [expr {2 * acos(-1) * $k * $frequency}]
    set last_time $t_start
    set last_value [waveform::value_at $times $values $t_start]
    set cosine 0.0
    set sine 0.0
    foreach time $times value $values {
        if {$time <= $t_start} continue
        set step [expr {$time - $last_time}]
        set cosine [expr {$cosine + 0.5 * $step * ($value * cos($omega * $time) + $last_value * cos($omega * $last_time))}]
        set sine [expr {$sine + 0.5 * $step * ($value * sin($omega * $time) + $last_value * sin($omega * $last_time))}]
        set last_time $time
        set last_value $value
    }
    return [expr {2.0 / ($t_end - $t_start) * hypot($cosine, $sine)}]
}

# THD in percent, harmonics 2 to 10
proc thd::percent {times values frequency {periods 4}} {
    set fundamental [thd::harmonic $times $values $frequency $periods 1]
    if {$fundamental <= 0} {
        error "no fundamental at $frequency Hz"
    }
    set power 0.0
    for {set k 2} {$k <= 10} {incr k} {
        set power [expr {$power + [thd::harmonic $times $values $frequency $periods $k] ** 2}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# Largest level whose THD stays within bound: the first upward crossing, interpolated.
# Returns {level kind}, kind being crossing, below_range or above_range.
proc thd::largest_level {levels percents bound} {
    if {[llength $levels] == 0 || [llength $levels] != [llength $percents]} {
        error "levels and THD values do not pair up"
    }
    set pairs [lsort -real -index 0 [lmap level $levels percent $percents {list $level $percent}]]
    lassign [lindex $pairs 0] last_level last_percent
    if {$last_percent > $bound} {
        return [list 0 below_range]
    }
    foreach pair [lrange $pairs 1 end] {
        lassign $pair level percent
        if {$percent > $bound} {
            set level [expr {$last_level + ($level - $last_level) * ($bound - $last_percent) / ($percent - $last_percent)}]
            return [list $level crossing]
        }
        set last_level $level
        set last_percent $percent
    }
    return [list $last_level above_range]
}

# Raises the level from first by ratio until THD passes bound, running at most
# count levels. simulate is a command prefix that takes a level in mVrms and
# returns THD in percent. Returns {levels percents}.
proc thd::search {simulate first ratio count bound} {
    if {$first <= 0 || $ratio <= 1 || $count < 1} {
        error "a search needs a first level above 0, a ratio above 1 and a count of 1 or more"
    }
    set levels {}
    set percents {}
    for {set index 0} {$index < $count} {incr index} {
        set level [format %.3f [expr {$first * $ratio ** $index}]]
        set percent [{*}$simulate $level]
        if {![string is double -strict $percent] || $percent < 0 || [regexp -nocase {nan|inf} $percent]} {
            error "THD at $level mVrms reads '$percent'"
        }
        lappend levels $level
        lappend percents $percent
        if {$percent > $bound} break
    }
    return [list $levels $percents]
}

# Levels that close in on the first level at which THD passes bound, each
# where a power law through the level closest to the bound and its nearest
# neighbour crosses it. The aim is 15 % past the bound until two levels
# straddle it and 2 % past after, so that the straddle closes from both ends.
# The first slope is 1 because the channel's THD grows about in proportion to
# the level up to 2 % (mostly second harmonic). simulate is as for
# thd::search. Returns {levels percents} in the order run.
proc thd::bracket {simulate first bound count {lowest 10.0} {highest 320.0}} {
    if {$lowest <= 0 || $first < $lowest || $first > $highest || $bound <= 0 || $count < 1} {
        error "a bracketing search needs a first level within a range above 0, a bound above 0 and a count of 1 or more"
    }
    set levels {}
    set percents {}
    set level [format %.3f $first]
    while {$level ne "" && [llength $levels] < $count} {
        set percent [{*}$simulate $level]
        if {![string is double -strict $percent] || $percent < 0 || [regexp -nocase {nan|inf} $percent]} {
            error "THD at $level mVrms reads '$percent'"
        }
        lappend levels $level
        lappend percents $percent
        set level [thd::next_level $levels $percents $bound $lowest $highest]
    }
    return [list $levels $percents]
}

# The level that thd::bracket runs next, or nothing once the straddling
# levels are close enough for thd::largest_level's straight line to find the
# crossing within 0.2 % of the power law's, or an end of the range has been
# run. The crossing is the first upward one, as thd::largest_level takes it.
proc thd::next_level {levels percents bound lowest highest} {
    if {[llength $levels] == 0 || [llength $levels] != [llength $percents]} {
        error "levels and THD values do not pair up"
    }
    set floor [expr {1e-6 * $bound}]
    set pairs [lsort -real -index 0 [lmap level $levels percent $percents {
        list $level [expr {max($percent, $floor)}]
    }]]
    set under {}
    set over {}
    foreach pair $pairs {
        if {[lindex $pair 1] > $bound} {
            set over $pair
            break
        }
        set under $pair
    }

    # done once a straight line and the power law agree
    if {$under ne "" && $over ne ""} {
        lassign $under low low_percent
        lassign $over high high_percent
        set line [expr {$low + ($high - $low) * ($bound - $low_percent) / ($high_percent - $low_percent)}]
        set slope [expr {log($high_percent / $low_percent) / log($high / $low)}]
        set law [expr {$low * ($bound / $low_percent) ** (1.0 / $slope)}]
        if {abs($line / $law - 1) <= 0.002} {
            return {}
        }
        set margin 1.02
        set candidates [list $under $over]
    } else {
        set margin 1.15
        set candidates $pairs
    }

    # the level that reads closest to the bound, and the level nearest to it
    set anchor [lindex [lsort -real -index 1 [lmap pair $candidates {
        list $pair [expr {abs(log([lindex $pair 1] / $bound))}]
    }]] 0 0]
    lassign $anchor level percent
    set slope 1.0
    set neighbours [lsort -real -index 1 [lmap pair $pairs {
        list $pair [expr {abs(log([lindex $pair 0] / $level))}]
    }]]
    if {[llength $neighbours] > 1} {
        lassign [lindex $neighbours 1 0] other other_percent
        set fitted [expr {log($percent / $other_percent) / log($level / $other)}]
        if {$fitted >= 0.5 && $fitted <= 8.0} {
            set slope $fitted
        }
    }
    set target [expr {$percent > $bound ? $bound / $margin : $bound * $margin}]
    set next [expr {$level * ($target / $percent) ** (1.0 / $slope)}]

    # within the straddle, or a bounded step towards the bound
    if {$under ne "" && $over ne ""} {
        set next [expr {min(max($next, $low), $high)}]
    } elseif {$over eq ""} {
        if {$level >= $highest} {
            return {}
        }
        set next [expr {min(max($next, 1.05 * $level), 4.0 * $level, $highest)}]
    } else {
        if {$level <= $lowest} {
            return {}
        }
        set next [expr {max(min($next, $level / 1.05), $level / 4.0, $lowest)}]
    }
    set next [format %.3f $next]
    if {$next in [lmap pair $pairs {lindex $pair 0}]} {
        return {}
    }
    return $next
}

proc thd::main {folder} {
    set list_file [file join $folder thd_levels.txt]
    set lines [split [spice::read_file $list_file "level list"] \n]
    set levels {}
    set percents {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "$list_file: cannot read '$line'"
        }
        lassign $line level frequency name
        set table [waveform::read_table [file join $folder $name] 2]
        set percent [thd::percent [dict get $table 0] [dict get $table 1] $frequency]
        puts [format "thd_%s_pct = %.4f" [string map {. p} $level] $percent]
        lappend levels $level
        lappend percents $percent
    }
    lassign [thd::largest_level $levels $percents 2.0] level kind
    switch $kind {
        below_range {puts "note: THD exceeds 2 % at the smallest level run"}
        above_range {puts "note: THD stays within 2 % up to the largest level run, so vin_max_mvrms is a lower bound"}
    }
    puts [format "vin_max_mvrms = %.3f" $level]
}

# One transient of benches/thd.sp at a level, its waveform listed in thd_levels.txt
proc thd::simulate {folder header netlist frequency level} {
    variable runs
    set index [incr runs]
    set list_file [file join $folder thd_levels.txt]
    set amplitude [expr {$level * sqrt(2) * 1e-3}]
    set deck [spice::compose [file join $spice::root benches thd.sp] $header $netlist $folder \
        [list ".param amplitude=$amplitude frequency=$frequency"]]
    spice::run $folder thd_$index $deck
    file rename -force [file join $folder thd_wave] [file join $folder thd_$index.txt]

    set channel [open $list_file a]
    puts $channel "$level $frequency thd_$index.txt"
    close $channel
    set table [waveform::read_table [file join $folder thd_$index.txt] 2]
    return [thd::percent [dict get $table 0] [dict get $table 1] $frequency]
}

# Command bench thd: f0 from benches/ac.sp, then levels from 100 mVrms that
# close in on 2 % THD, between 10 and 320 mVrms. 320 mVrms swings vin 450 mV
# about vcm, which at 1.08 V leaves under 100 mV to either rail.
proc thd::command {} {
    variable runs 0
    lassign [spice::environment] folder header netlist
    set log [spice::run $folder ac [spice::compose [file join $spice::root benches ac.sp] $header $netlist $folder]]
    set frequency [spice::value $log f0_hz]

    spice::write_file [file join $folder thd_levels.txt] "# level_mvrms frequency_hz file\n"
    set count 8
    lassign [thd::bracket [list thd::simulate $folder $header $netlist $frequency] 100.0 2.0 $count] levels percents

    thd::main $folder
    puts "levels_run = [llength $levels]"
    puts "vin_max_lower_bound = [expr {[tcl::mathfunc::max {*}$percents] <= 2.0}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/thd.tcl \[FOLDER\]"
        exit 2
    }
    if {[catch {if {[llength $argv] == 1} {thd::main [lindex $argv 0]} else {thd::command}} message]} {
        puts stderr "thd: $message"
        exit 1
    }
}
