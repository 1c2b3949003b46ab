# Share of each block of the filter core in the spread of Q, from ac runs in
# which only that block keeps its mismatch

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval split {
    # instance names in filter_core that make up each block
    variable blocks {
        gm1_slices {^xgm1_s}   gm1_load {^xgm1_load}
        gm2_slices {^xgm2_s}   gm2_load {^xgm2_load}
        gm3_slices {^xgm3_s}   gm3_load {^xgm3_load}
        gm4_slice  {^xgm4_s}   gm4_load {^xgm4_load}
        bank {^xbank}          capacitors {^xcap}
        all {.}
    }
}

# Every kit device of the cells loses its mismatch, and each subcircuit gets
# a copy named NAME_mm that keeps it
proc split::cells_without_mismatch {text} {
    set plain {}
    set copies {}
    set inside ""
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)(.*)$} $line -> name rest]} {
            set inside $name
            lappend plain $line
            lappend copies ".subckt ${name}_mm$rest"
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            lappend plain $line
            if {$inside ne ""} {lappend copies $line}
            set inside ""
            continue
        }
        if {$inside ne "" && [regexp -nocase {^x\S*\s.*\s(sg13_(lv|hv)_(n|p)mos|cap_cmim)\s} $line]} {
            lappend plain "$line mm_ok=0"
        } else {
            lappend plain $line
        }
        if {$inside ne ""} {lappend copies $line}
    }
    return [join [concat $plain $copies] \n]
}

# Instances of filter_core whose names match pattern use the mismatched copies
proc split::deck_for_block {text pattern} {
    set lines {}
    set inside 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+filter_core\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^(x\S+)(\s.*\s)(\S+)$} $line -> name middle cell] && [regexp $pattern $name]} {
            set line "$name$middle${cell}_mm"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc split::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "need two values or more, got $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Q printed by the ac deck ("q = 4.01")
proc split::q_from_log {text} {
    if {![regexp -line {^q\s*=\s*([-+]?[0-9.]+(e[-+]?[0-9]+)?)\s*$} $text -> value] || ![string is double -strict $value]} {
        error "no figure q in the run's output"
    }
    return $value
}

# usage: tclsh mismatch_split.tcl RUN_FOLDER OUT_FOLDER SEEDS JOBS
# RUN_FOLDER is a mismatch sample folder of the ac bench written by signoff sim
proc split::main {run_folder out_folder seeds jobs} {
    variable blocks
    set deck [spice::read_file [file join $run_folder run.sp]]
    set cells [cells_without_mismatch [spice::read_file [file join $run_folder cells.spice]]]
    # signoff keeps the OSDI loads in the .spiceinit of its spice folder
    set init [file join [file dirname [file dirname [file dirname $run_folder]]] spice .spiceinit]
    if {![file readable $init]} {
        error "no .spiceinit at $init"
    }
    set runs {}
    foreach {block pattern} $blocks {
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            set folder [file join $out_folder $block seed_$seed]
            file mkdir $folder
            # filter_core is a listed cell, so it sits among the cells
            spice::write_file [file join $folder cells.spice] [deck_for_block $cells $pattern]
            set text $deck
            regsub -line {^\.option seed=\d+} $text ".option seed=$seed" text
            spice::write_file [file join $folder run.sp] $text
            file copy -force $init $folder
            lappend runs $folder
        }
    }
    set list [file join $out_folder runs.txt]
    spice::write_file $list [join $runs \n]\n
    exec xargs -P $jobs -I @ sh -c {cd "@" && ngspice -b run.sp > run.log 2>&1} < $list
    puts [format "%-12s %8s %8s" block sigma_q runs]
    foreach {block pattern} $blocks {
        set values {}
        for {set seed 1} {$seed <= $seeds} {incr seed} {
            lappend values [q_from_log [spice::read_file [file join $out_folder $block seed_$seed run.log]]]
        }
        puts [format "%-12s %8.4f %8d" $block [sigma $values] [llength $values]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    split::main {*}$argv
}
