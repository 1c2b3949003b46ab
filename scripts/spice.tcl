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
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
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

# Runs NAME.sp in folder on one thread (signoff's own start-up file sets it),
# and returns the log. Any problem in the log, or a non-zero exit, is an error.
proc spice::run {folder name text} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $folder
    # stdbuf keeps a message on stderr from landing inside a printed number
    set status [catch {exec stdbuf -oL ngspice -b $name.sp >& $name.log} message]
    cd $here

    set output ""
    if {[file readable $log]} {
        set channel [open $log r]
        set output [read $channel]
        close $channel
    }
    set found [spice::problems $output]
    if {[llength $found] > 0} {
        error "ngspice, $name: [lindex $found 0] (see $log)"
    }
    if {$status != 0} {
        error "ngspice, $name: [lindex [split $message \n] 0] (see $log)"
    }
    if {![regexp -nocase {doing analysis at temp} $output]} {
        error "ngspice, $name: no analysis ran (see $log)"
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
