# Centre frequency, Q and gain of the channel against the input level, and the
# largest input at which they stay near their small-signal values

source [file join [file dirname [info script]] waveform.tcl]
source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] thd.tcl]

namespace eval level {
    variable periods 4
    variable shift_bound 2.0
    variable change_bound 1.0
    variable sweep_levels {5 10 20 35 50 70 100 150}
}

# The three tones about f0. They are rounded to 0.01 Hz because ngspice hands
# a .csparam value to an analysis with six digits only.
proc level::tones {f0} {
    if {![string is double -strict $f0] || $f0 <= 0 || [regexp -nocase {nan|inf} $f0]} {
        error "f0 '$f0' is not a frequency"
    }
    return [list [format %.2f [expr {$f0 / 1.18}]] [format %.2f $f0] [format %.2f [expr {$f0 * 1.18}]]]
}

# The fundamental over the last whole periods as {re im}, values being about
# re cos(wt) - im sin(wt) plus their mean. The mean is taken out by the same
# trapezoids, so that a large common-mode level leaks nothing on uneven steps.
proc level::phasor {times values frequency {periods 4}} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "times and values do not pair up"
    }
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "frequency '$frequency' is not above 0"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "periods '$periods' is not a whole number above 0"
    }
    set t_end [lindex $times end]
    set t_start [expr {$t_end - $periods / double($frequency)}]
    if {$t_start < [lindex $times 0]} {
        error "the waveform is shorter than $periods periods"
    }

    set omega [expr {2 * acos(-1) * $frequency}]
    set last_time $t_start
    set last_value [waveform::value_at $times $values $t_start]
    set last_cos [expr {cos($omega * $t_start)}]
    set last_sin [expr {sin($omega * $t_start)}]
    set sum 0.0
    set cosine 0.0
    set sine 0.0
    set cosine_sum 0.0
    set sine_sum 0.0
    foreach time $times value $values {
        if {$time <= $t_start} continue
        set half [expr {0.5 * ($time - $last_time)}]
        set cos [expr {cos($omega * $time)}]
        set sin [expr {sin($omega * $time)}]
        set sum [expr {$sum + $half * ($value + $last_value)}]
        set cosine [expr {$cosine + $half * ($value * $cos + $last_value * $last_cos)}]
        set sine [expr {$sine + $half * ($value * $sin + $last_value * $last_sin)}]
        set cosine_sum [expr {$cosine_sum + $half * ($cos + $last_cos)}]
        set sine_sum [expr {$sine_sum + $half * ($sin + $last_sin)}]
        set last_time $time
        set last_value $value
        set last_cos $cos
        set last_sin $sin
    }
    set span [expr {$t_end - $t_start}]
    set mean [expr {$sum / $span}]
    set re [expr {2.0 / $span * ($cosine - $mean * $cosine_sum)}]
    set im [expr {-2.0 / $span * ($sine - $mean * $sine_sum)}]
    return [list $re $im]
}

# Complex gain vout / vin of a wrdata file with time, vin and vout
proc level::gain {path frequency {periods 4}} {
    set table [waveform::read_table $path 3]
    set times [dict get $table 0]
    lassign [level::phasor $times [dict get $table 1] $frequency $periods] in_re in_im
    lassign [level::phasor $times [dict get $table 2] $frequency $periods] out_re out_im
    set power [expr {$in_re ** 2 + $in_im ** 2}]
    if {$power == 0} {
        error "$path: no input at $frequency Hz"
    }
    return [list [expr {($out_re * $in_re + $out_im * $in_im) / $power}] \
        [expr {($out_im * $in_re - $out_re * $in_im) / $power}]]
}

# Checked points {frequency re im}, three or more at distinct frequencies
proc level::check_points {points} {
    if {[llength $points] < 3} {
        error "a bandpass fit needs three points or more, not [llength $points]"
    }
    set frequencies {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "cannot read point '$point'"
        }
        foreach word $point {
            if {![string is double -strict $word] || [regexp -nocase {nan|inf} $word]} {
                error "cannot read point '$point'"
            }
        }
        if {[lindex $point 0] <= 0} {
            error "point '$point' has no frequency above 0"
        }
        lappend frequencies [expr {double([lindex $point 0])}]
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "two points share a frequency"
    }
}

# Solution of the square system matrix x = vector, by elimination with pivoting
proc level::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach element $row {
            set scale [expr {max($scale, abs($element))}]
        }
    }
    set rows [lmap row $matrix value $vector {concat $row $value}]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            error "the fit's equations are singular"
        }
        set swapped [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swapped
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set index $column} {$index <= $size} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set value [lindex $rows $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set value [expr {$value - [lindex $rows $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {$value / [lindex $rows $row $row]}]
    }
    return $solution
}

# f0, Q and peak gain K of H(s) = K (w0/Q) s / (s^2 + (w0/Q) s + w0^2) through
# complex gains {frequency re im}. H (s^2 + a s + b) = c s is linear in a, b
# and c, and is solved by least squares over the real and imaginary parts.
# Frequencies are taken relative to their geometric mean, which keeps the
# equations well scaled.
proc level::fit_bandpass {points} {
    level::check_points $points
    set logs 0.0
    foreach point $points {
        set logs [expr {$logs + log([lindex $point 0])}]
    }
    set reference [expr {exp($logs / [llength $points])}]

    # equations a, b, c
    set equations {}
    foreach point $points {
        lassign $point frequency re im
        set w [expr {$frequency / $reference}]
        lappend equations [list [expr {-$im * $w}] $re 0.0 [expr {$w ** 2 * $re}]]
        lappend equations [list [expr {$re * $w}] $im [expr {-$w}] [expr {$w ** 2 * $im}]]
    }

    # normal equations
    set matrix {}
    set vector {}
    for {set i 0} {$i < 3} {incr i} {
        set row {}
        for {set j 0} {$j < 3} {incr j} {
            set sum 0.0
            foreach equation $equations {
                set sum [expr {$sum + [lindex $equation $i] * [lindex $equation $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach equation $equations {
            set sum [expr {$sum + [lindex $equation $i] * [lindex $equation 3]}]
        }
        lappend vector $sum
    }
    lassign [level::solve $matrix $vector] a b c
    if {$a <= 0 || $b <= 0} {
        error "the points fit no bandpass (w0/Q [format %.4g $a], w0^2 [format %.4g $b] relative to $reference Hz)"
    }
    return [dict create f0 [expr {$reference * sqrt($b)}] q [expr {sqrt($b) / $a}] gain [expr {$c / $a}]]
}

# Rows {frequency re im} of a points file
proc level::read_points {path} {
    set points {}
    foreach line [split [spice::read_file $path "points file"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend points $line
    }
    if {[catch {level::check_points $points} message]} {
        error "$path: $message"
    }
    return $points
}

# Figures of one level against the small-signal points at the same tones. The
# dict holds the fit's f0, q and gain, the shift of f0 in %, the change of the
# gain at the middle tone in dB, and a criterion that reaches 1 where the
# first of the two bounds is met.
proc level::figures {reference points} {
    variable shift_bound
    variable change_bound
    set small [level::fit_bandpass $reference]
    set large [level::fit_bandpass $points]
    set middle [lindex [lsort -real -index 0 $reference] [expr {[llength $reference] / 2}]]
    set found {}
    foreach point $points {
        if {abs([lindex $point 0] / [lindex $middle 0] - 1) < 1e-9} {
            set found $point
        }
    }
    if {$found eq ""} {
        error "no point at the middle tone, [lindex $middle 0] Hz"
    }
    set shift [expr {100.0 * ([dict get $large f0] / [dict get $small f0] - 1)}]
    set change [expr {10.0 * log10(([lindex $found 1] ** 2 + [lindex $found 2] ** 2) / ([lindex $middle 1] ** 2 + [lindex $middle 2] ** 2))}]
    return [dict create f0 [dict get $large f0] q [dict get $large q] gain [dict get $large gain] \
        shift $shift change $change criterion [expr {max(abs($shift) / $shift_bound, abs($change) / $change_bound)}]]
}

# Figures of a run's folder, read from level_reference.txt with the ac points
# and level_tones.txt with each tone's level, frequency and waveform file.
# Writes level_points.txt. Returns a dict with small (the fit of the ac
# points), levels (each level and its figures, in the order run), and linear
# and kind as thd::largest_level gives them.
proc level::evaluate {folder} {
    variable periods
    set reference [level::read_points [file join $folder level_reference.txt]]
    set small [level::fit_bandpass $reference]

    # tones by level
    set list_file [file join $folder level_tones.txt]
    set tones [dict create]
    foreach line [split [spice::read_file $list_file "tone list"] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 3 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "$list_file: cannot read '$line'"
        }
        lassign $line level frequency name
        dict lappend tones $level [list $frequency [file join $folder $name]]
    }
    if {[dict size $tones] == 0} {
        error "$list_file lists no tones"
    }
    dict for {level list} $tones {
        if {[llength $list] != [llength $reference]} {
            error "$list_file: [llength $list] tones at $level mVrms where [llength $reference] were expected"
        }
    }

    # figures and the table
    set levels {}
    set criteria {}
    dict for {level list} $tones {
        set points [lmap tone $list {
            lassign $tone frequency path
            list $frequency {*}[level::gain $path $frequency $periods]
        }]
        set figures [level::figures $reference $points]
        lappend levels $level $figures
        lappend criteria [dict get $figures criterion]
    }
    set table [format "# small-signal fit: f0 %.4f Hz, Q %.4f, gain %.5f\n" \
        [dict get $small f0] [dict get $small q] [dict get $small gain]]
    append table "# level_mvrms f0_hz q gain gain_change_db\n"
    foreach {level figures} [lsort -real -index 0 -stride 2 $levels] {
        append table [format "%8.3f %11.4f %8.4f %9.5f %9.4f\n" $level \
            {*}[lmap key {f0 q gain change} {dict get $figures $key}]]
    }
    spice::write_file [file join $folder level_points.txt] $table

    lassign [thd::largest_level [dict keys $tones] $criteria 1.0] linear kind
    return [dict create small $small levels $levels linear $linear kind $kind]
}

# Prints the figures of a run's folder as level::evaluate finds them
proc level::main {folder} {
    variable shift_bound
    variable change_bound
    set result [level::evaluate $folder]
    dict with result {}
    puts [format "f0_ac_fit_hz = %.4f" [dict get $small f0]]
    puts [format "q_ac_fit = %.4f" [dict get $small q]]
    puts [format "gain_ac_fit = %.5f" [dict get $small gain]]
    foreach {level figures} $levels {
        set name [string map {. p} $level]
        puts [format "f0_%s_hz = %.4f" $name [dict get $figures f0]]
        puts [format "f0_shift_%s_pct = %.4f" $name [dict get $figures shift]]
        puts [format "q_%s = %.4f" $name [dict get $figures q]]
        puts [format "gain_%s = %.5f" $name [dict get $figures gain]]
        puts [format "gain_change_%s_db = %.4f" $name [dict get $figures change]]
    }
    switch $kind {
        below_range {puts "note: f0 moves more than $shift_bound % or the gain at f0 more than $change_bound dB at the smallest level run"}
        above_range {puts "note: f0 and the gain at f0 stay within bounds up to the largest level run, so vin_linear_mvrms is a lower bound"}
    }
    puts [format "vin_linear_mvrms = %.3f" $linear]
    puts "vin_linear_lower_bound = [expr {$kind eq "above_range"}]"
}

# The small-signal points: f0 from benches/ac.sp, then an ac run at each of
# the three tones, side by side. Returns f0 from benches/ac.sp and writes
# level_reference.txt.
proc level::reference {folder header netlist} {
    set benches [file join $spice::root benches]
    set log [spice::run $folder ac [spice::compose [file join $benches ac.sp] $header $netlist $folder]]
    set f0 [spice::value $log f0_hz]

    set tones [level::tones $f0]
    set jobs {}
    foreach tone $tones index {1 2 3} {
        lappend jobs level_ac_$index [spice::compose [file join $benches level_ac.sp] $header $netlist $folder \
            [list ".param tone=$tone"]]
    }
    set logs [spice::run_all $folder $jobs 3]
    set table "# frequency_hz re im\n"
    foreach tone $tones index {1 2 3} {
        set log [dict get $logs level_ac_$index]
        append table "$tone [spice::value $log gain_re] [spice::value $log gain_im]\n"
    }
    spice::write_file [file join $folder level_reference.txt] $table
    return $f0
}

# The three tones of one level side by side, each in benches/level.sp, listed
# in level_tones.txt. Returns the level's criterion.
proc level::simulate {folder header netlist level} {
    variable runs
    variable periods
    set reference [level::read_points [file join $folder level_reference.txt]]
    set amplitude [expr {$level * sqrt(2) * 1e-3}]
    set jobs {}
    set tones {}
    foreach point $reference {
        set frequency [lindex $point 0]
        set index [incr runs]
        lappend jobs level_$index [spice::compose [file join $spice::root benches level.sp] $header $netlist $folder \
            [list ".param amplitude=$amplitude frequency=$frequency run=$index"]]
        lappend tones $frequency level_wave_$index
    }
    spice::run_all $folder $jobs 3

    set channel [open [file join $folder level_tones.txt] a]
    foreach {frequency name} $tones {
        puts $channel "$level $frequency $name"
    }
    close $channel
    set points [lmap {frequency name} $tones {
        list $frequency {*}[level::gain [file join $folder $name] $frequency $periods]
    }]
    return [dict get [level::figures $reference $points] criterion]
}

# Levels from 50 mVrms that close in on a criterion of 1, four at most,
# between 5 and 150 mVrms. simulate is a command prefix that takes a level in
# mVrms and returns the criterion. Returns {levels criteria}.
proc level::search {simulate} {
    return [thd::bracket $simulate 50.0 1.0 4 5.0 150.0]
}

# Command bench level: the small-signal points, then levels from 50 mVrms
# that close in on the first bound met, between 5 and 150 mVrms. With
# LEVEL_SWEEP=1 in the environment the fixed sweep levels run instead.
proc level::command {} {
    variable runs 0
    variable sweep_levels
    lassign [spice::environment] folder header netlist
    set sweep [expr {[info exists ::env(LEVEL_SWEEP)] && $::env(LEVEL_SWEEP) eq "1"}]

    set f0 [level::reference $folder $header $netlist]
    puts [format "f0_ac_hz = %.4f" $f0]
    spice::write_file [file join $folder level_tones.txt] "# level_mvrms frequency_hz file\n"
    if {$sweep} {
        set levels [lmap level $sweep_levels {format %.3f $level}]
        foreach level $levels {
            level::simulate $folder $header $netlist $level
        }
    } else {
        lassign [level::search [list level::simulate $folder $header $netlist]] levels
    }

    level::main $folder
    puts "levels_run = [llength $levels]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "usage: tclsh scripts/level.tcl \[FOLDER\]"
        exit 2
    }
    if {[catch {if {[llength $argv] == 1} {level::main [lindex $argv 0]} else {level::command}} message]} {
        puts stderr "level: $message"
        exit 1
    }
}
