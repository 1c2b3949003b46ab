# Running the project's decks from a command bench, on the header and netlist that signoff gives

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# The deck with every .include of a project file written out and $ROOT replaced,
# as signoff does for a deck bench. Include paths are taken relative to the file
# that names them.
proc spice::inline {path {depth 0}} {
    variable root
    if {$depth > 20} {
        error "includes nest more than 20 deep at $path"
    }
    set text [spice::read_file $path]
    set text [string map [list "\${ROOT}" $root] $text]
    regsub -all {\$ROOT\M} $text $root text

    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.inc\w*\s+['"]?([^'"\s]+)} $line -> name]} {
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            lappend lines "* from [file tail $name]" [spice::inline $name [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# A runnable deck: the bench's title line, the corner's header, the cells, the
# rest of the bench, then any extra lines. ngspice lowers the case of a path in
# sim_args, so each co-simulated model is linked into the run folder under a
# lower-case name.
proc spice::compose {deck header netlist folder {extra {}}} {
    set text [spice::inline $deck]
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]

    set count 0
    while {[regexp -indices {sim_args\s*=\s*\[\s*"(/[^"]+)"} $body -> place]} {
        incr count
        set target [string range $body {*}$place]
        set link [file join $folder cosim_$count]
        file delete $link
        file link -symbolic $link $target
        set body [string replace $body {*}$place ./cosim_$count]
    }

    return [join [list $title \
        ".include \"$header\"" \
        ".include \"$netlist\"" \
        $body \
        {*}$extra \
        .end] \n]
}

# Lines of an ngspice log that make its results worthless
proc spice::problems {text} {
    set patterns {
        {^\s*(error|fatal)\M(?!\s*=)}
        {simulation\(s\) aborted}
        {interrupted due to error}
        {timestep too small}
        {no such command}
        {is not a valid .* line, ignored}
        {^\s*undefined parameter}
        {unable to open input file}
        {^\s*message: .*(failed to|cannot open|mismatched)}
        {has already run and can not be reused}
        {^\s*too (few|many) parameters for subcircuit}
        {^\s*warning from checkvalid}
        {^\s*\.?meas\w*\s+\w+\s+\S+.*failed!}
        {^\s*\w+\s*=\s*failed\s*$}
        {no such vector}
    }
    set found {}
    foreach line [split $text \n] {
        foreach pattern $patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Runs each job, a name and a deck, as NAME.sp in folder, at most parallel
# runs at a time and each on one thread (signoff's own start-up file sets it).
# Returns a dict of the logs once every run has ended.
proc spice::run_all {folder jobs {parallel 1}} {
    variable finished
    variable status
    array unset status
    set waiting $jobs
    set running 0
    while {[llength $waiting] > 0 || $running > 0} {
        while {[llength $waiting] > 0 && $running < $parallel} {
            set waiting [lassign $waiting name text]
            spice::write_file [file join $folder $name.sp] $text\n
            # stdbuf keeps a message on stderr from landing inside a printed
            # number. The shell stays until ngspice ends, so the pipe closes then.
            set command {cd "$1" || exit 1; stdbuf -oL ngspice -b "$2.sp" >"$2.log" 2>&1; exit $?}
            set pipe [open |[list sh -c $command sh $folder $name] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list spice::ended $pipe $name]
            incr running
        }
        vwait spice::finished
        incr running -1
    }

    set logs {}
    foreach {name text} $jobs {
        dict set logs $name [spice::log $folder $name $status($name)]
    }
    return $logs
}

proc spice::ended {pipe name} {
    variable finished
    variable status
    read $pipe
    if {![eof $pipe]} return
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message]} {
        set status($name) [lindex [split $message \n] 0]
    } else {
        set status($name) ""
    }
    set finished $name
}

# One run, as spice::run_all
proc spice::run {folder name text} {
    return [dict get [spice::run_all $folder [list $name $text]] $name]
}

# The log of NAME.sp run in folder, failure being the message of a non-zero
# exit. A problem in the log, a failed exit or a run in which no analysis
# started is an error.
proc spice::log {folder name {failure {}}} {
    set path [file join $folder $name.log]
    set output ""
    if {[file readable $path]} {
        set output [spice::read_file $path]
    }
    set found [spice::problems $output]
    if {[llength $found] > 0} {
        error "ngspice, $name: [lindex $found 0] (see $path)"
    }
    if {$failure ne ""} {
        error "ngspice, $name: $failure (see $path)"
    }
    if {![regexp -nocase {doing analysis at temp} $output]} {
        error "ngspice, $name: no analysis ran (see $path)"
    }
    return $output
}

# The last value that a log prints under a name, as "name = number"
proc spice::value {text name} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*$name\\s*=\\s*(\\S+)" $line -> word]} {
            set found $word
        }
    }
    if {$found eq ""} {
        error "no value of $name in the log"
    }
    if {![string is double -strict $found] || [regexp -nocase {nan|inf} $found]} {
        error "$name = $found is not a number"
    }
    return $found
}

# The folder, header and netlist of a run, from signoff's environment
proc spice::environment {} {
    set found {}
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; this script runs as a command bench of signoff"
        }
        lappend found $::env($name)
    }
    return $found
}

# Text of a file that must be there, what naming it in the error
proc spice::read_file {path {what file}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
