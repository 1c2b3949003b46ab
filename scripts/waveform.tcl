# Reading ngspice wrdata tables, and crossing times

namespace eval waveform {}

# wrdata with wr_singlescale: a time column then one column a vector, an optional header of names
proc waveform::read_table {path {columns 0}} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    set rows {}
    set number_line 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$number_line == 0 && $rows eq {} && ![string is double -strict [lindex $line 0]]} {
            set names $line
            continue
        }
        incr number_line
        foreach word $line {
            if {![string is double -strict $word]} {
                error "$path line $number_line: '$word' is not a number"
            }
        }
        if {$columns == 0} {
            set columns [llength $line]
        }
        if {[llength $line] != $columns} {
            error "$path line $number_line: [llength $line] columns where $columns were expected"
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows of data"
    }
    set table [dict create names $names]
    for {set column 0} {$column < $columns} {incr column} {
        set values {}
        foreach row $rows {
            lappend values [lindex $row $column]
        }
        dict set table $column $values
    }
    set previous -Inf
    foreach time [dict get $table 0] {
        if {$time < $previous} {
            error "$path: time runs backwards at $time"
        }
        set previous $time
    }
    return $table
}

# The column whose header name is given, for tables written with wr_vecnames
proc waveform::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "no column $name among [dict get $table names]"
    }
    return [dict get $table $index]
}

# Times at which values cross level, by linear interpolation; direction rise, fall or both
proc waveform::crossings {times values level direction {from -Inf}} {
    set found {}
    set last_time [lindex $times 0]
    set last_value [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$value - $level}]
        set rising [expr {$last_value < 0 && $value >= 0}]
        set falling [expr {$last_value >= 0 && $value < 0}]
        if {($rising && $direction ne "fall") || ($falling && $direction ne "rise")} {
            set crossing [expr {$last_time + ($time - $last_time) * $last_value / ($last_value - $value)}]
            if {$crossing >= $from} {
                lappend found $crossing
            }
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

# Value at a time, by linear interpolation
proc waveform::value_at {times values at} {
    set count [llength $times]
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $at} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
}
