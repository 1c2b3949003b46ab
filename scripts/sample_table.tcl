# Figures of a bench's mismatch runs under signoff sim, as a Markdown table per corner

namespace eval sample_table {}

# "name = number" lines of a run's log, in order; a run with none is failed
proc sample_table::figures {log} {
    set found [dict create]
    if {![file readable $log]} {
        return $found
    }
    set channel [open $log r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict set found $name $value
        }
    }
    close $channel
    return $found
}

# First line of a failed run's log that says why
proc sample_table::reason {log} {
    if {![file readable $log]} {
        return "no log"
    }
    set channel [open $log r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    foreach line $lines {
        if {[regexp -nocase {error|fail|no such|cannot|timed? ?out|never} $line]} {
            return [string trim $line]
        }
    }
    return [expr {[llength $lines] ? [string trim [lindex $lines end]] : "empty log"}]
}

proc sample_table::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sigma 0.0
    if {$count > 1} {
        set squares [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]]
        set sigma [expr {sqrt($squares / ($count - 1))}]
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $mean $sigma]
}

# One table for every corner found under folder (spec/BENCH of an --out folder)
proc sample_table::main {names folders} {
    set output {}
    foreach folder $folders {
        set runs [dict create]
        foreach run [glob -nocomplain -type d -directory $folder *] {
            set label [file tail $run]
            if {[regexp {^(\w+?)_sample_(\d+)$} $label -> corner sample]} {
                dict set runs $corner $sample $run
            } elseif {[regexp {^\w+$} $label]} {
                dict set runs $label nominal $run
            }
        }
        if {[dict size $runs] == 0} {
            error "no runs under $folder"
        }

        dict for {corner samples} $runs {
            lappend output "## $corner" "" "| Sample | [join $names { | }] |" "|[string repeat ---| [expr {[llength $names] + 1}]]"
            set columns [dict create]
            set failed {}
            foreach sample [lsort -dictionary [dict keys $samples]] {
                set log [file join [dict get $samples $sample] command.log]
                set figures [sample_table::figures $log]
                set row [lmap name $names {expr {[dict exists $figures $name] ? [dict get $figures $name] : "failed"}}]
                lappend output "| $sample | [join $row { | }] |"
                if {"failed" in $row} {
                    lappend failed "$sample: [sample_table::reason $log]"
                } elseif {$sample ne "nominal"} {
                    foreach name $names value $row {dict lappend columns $name $value}
                }
            }
            lappend output ""
            if {[dict size $columns] > 0} {
                set count [llength [dict get $columns [lindex $names 0]]]
                lappend output "Over $count samples:" "" "| Figure | Min | Max | Mean | Sigma |" "|---|---|---|---|---|"
                foreach name $names {
                    lassign [sample_table::statistics [dict get $columns $name]] low high mean sigma
                    lappend output [format "| %s | %.4g | %.4g | %.4g | %.3g |" $name $low $high $mean $sigma]
                }
                lappend output ""
            }
            if {[llength $failed] > 0} {
                lappend output "Failed runs:" "" {*}[lmap line $failed {string cat "- " $line}] ""
            }
        }
    }
    puts [join $output \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/sample_table.tcl NAMES FOLDER..."
        exit 2
    }
    if {[catch {sample_table::main [split [lindex $argv 0] ,] [lrange $argv 1 end]} message]} {
        puts stderr "sample_table: $message"
        exit 1
    }
}
