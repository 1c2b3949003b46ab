# Decks and logs of the command benches

source [file join $here .. scripts spice.tcl]

proc case_text {name} {
    set channel [open [file join $::here cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test log-clean {a clean ac log has no problem and gives its f0} -body {
    set text [case_text ac_clean.log]
    list [spice::problems $text] [spice::value $text f0_hz]
} -result {{} 1.4068615950e+03}

test log-last-value {the last value printed under a name is taken} -body {
    spice::value [case_text ac_clean.log] gain
} -result 1.0295720000e+00

test log-failed-measure {a failed measure voids the log} -body {
    spice::problems [case_text ac_failed_measure.log]
} -result {{Error: measure  f_high  (WHEN) : out of interval} {meas ac f_high when vm(vout)=7.280178e-01 fall=1 failed!}}

test log-timestep {a transient stopped by its timestep voids the log} -body {
    llength [spice::problems [case_text tran_timestep.log]]
} -result 2

test log-cosim-reused {a second run of the co-simulated meter voids the log} -body {
    spice::problems [case_text cosim_reused.log]
} -result {{This VVP simulation has already run and can not be reused.}}

test log-missing-value {a name that the log never prints fails} -body {
    spice::value [case_text ac_clean.log] vin_max_mvrms
} -returnCodes error -result {no value of vin_max_mvrms in the log}

test log-garbled-value {a value that is no number fails} -body {
    list [catch {spice::value "f0_hz = 1.4e3x" f0_hz} one] $one [catch {spice::value "f0_hz = nan" f0_hz} two] $two
} -result {1 {f0_hz = 1.4e3x is not a number} 1 {f0_hz = nan is not a number}}

test deck-inline {includes are written out relative to their file, and $ROOT is the project} -body {
    set text [spice::inline [file join $here cases include top.sp]]
    set path "sim_args=\[\"$spice::root/build/rtl/f0_meter.vvp\"\]"
    list [regexp -all {\* leaf, with a co-simulated model} $text] [string first {$ROOT} $text] \
        [expr {[string first $path $text] > 0}]
} -result {2 -1 1}

test deck-missing-include {an include that is not there fails} -body {
    spice::inline [file join $here cases include missing.sp]
} -returnCodes error -match glob -result {no file */nowhere.spice}

test deck-compose {the title stays first, header and netlist follow, and the co-simulated file is linked} -body {
    set folder [makeDirectory compose]
    set text [spice::compose [file join $here cases include top.sp] /runs/header.spice /runs/cells.spice $folder {".param a=1"}]
    set lines [split $text \n]
    list [lrange $lines 0 2] [lrange $lines end-1 end] [regexp -all {sim_args=\["./cosim_[12]"\]} $text] \
        [file readlink [file join $folder cosim_1]]
} -result [list {{Included deck} {.include "/runs/header.spice"} {.include "/runs/cells.spice"}} {{.param a=1} .end} 2 \
    [file join $spice::root build rtl f0_meter.vvp]]

test run-outside-signoff {a command bench started without signoff's environment fails} -body {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    set status [catch {spice::environment} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 {SIGNOFF_DIR is not set*}}

test log-of-run {the log of a run is read from its folder, and a failed exit voids it} -body {
    set folder [makeDirectory run_log]
    file copy -force [file join $here cases ac_clean.log] [file join $folder ac.log]
    set text [spice::log $folder ac]
    list [spice::value $text f0_hz] [catch {spice::log $folder ac "child process exited abnormally"} message] $message
} -match glob -result {1.4068615950e+03 1 {ngspice, ac: child process exited abnormally (see */ac.log)}}

test log-of-run-missing {a run that left no log voids it} -body {
    spice::log [makeDirectory run_no_log] ac
} -returnCodes error -match glob -result {ngspice, ac: no analysis ran*}

# A stand-in for ngspice that sleeps as long as its deck's first line says
# and notes when it starts and ends
proc fake_ngspice {folder} {
    set bin [file join $folder bin]
    file mkdir $bin
    set path [file join $bin ngspice]
    spice::write_file $path [join {
        {#!/bin/sh}
        {read seconds < "$2"}
        {echo "start $2" >> ../events}
        {sleep "$seconds"}
        {echo "end $2" >> ../events}
        {echo "Doing analysis at TEMP = 27"}
        {echo "slept = $seconds"}
        {case "$2" in fail*) exit 3 ;; esac}
    } \n]\n
    file attributes $path -permissions 0755
    return $bin
}

proc with_fake_ngspice {folder body} {
    set saved $::env(PATH)
    set ::env(PATH) [fake_ngspice $folder]:$saved
    set status [catch {uplevel 1 $body} result]
    set ::env(PATH) $saved
    return -code $status $result
}

test run-all-parallel {runs go two at a time, the next starting as soon as one ends, and each log comes back} -body {
    set folder [makeDirectory run_all]
    file mkdir [file join $folder runs]
    with_fake_ngspice $folder {
        set logs [spice::run_all [file join $folder runs] {a 1.0 b 0.2 c 0.2} 2]
    }
    set running 0
    set most 0
    foreach line [split [string trim [spice::read_file [file join $folder events]]] \n] {
        incr running [expr {[lindex $line 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    set events [spice::read_file [file join $folder events]]
    list [dict keys $logs] [spice::value [dict get $logs c] slept] $most \
        [expr {[string first "start c.sp" $events] < [string first "end a.sp" $events]}]
} -result {{a b c} 0.2 2 1}

test run-failed-exit {a run that exits non-zero fails under its own name} -body {
    set folder [makeDirectory run_fail]
    file mkdir [file join $folder runs]
    with_fake_ngspice $folder {
        catch {spice::run [file join $folder runs] fail {0.1}} message
    }
    set message
} -match glob -result {ngspice, fail: child process exited abnormally (see */fail.log)}
