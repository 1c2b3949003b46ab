# Tables of mismatch runs

source [file join $here .. scripts sample_table.tcl]

proc write_runs {folder runs} {
    foreach {label text} $runs {
        file mkdir [file join $folder $label]
        set channel [open [file join $folder $label command.log] w]
        puts -nonewline $channel $text
        close $channel
    }
}

test table-known {samples in any order give sorted rows, the nominal run first, and their statistics} -body {
    set folder [makeDirectory runs_known]
    write_runs $folder {
        ff_hot_sample_10 "a = 3\nb = -1.0\n"
        ff_hot_sample_2 "note: b is printed last\na = 1\nb = 1.0\n"
        ff_hot "a = 2\nb = 0.5\n"
    }
    sample_table::main {a b} [list $folder]
} -output {## ff_hot

| Sample | a | b |
|---|---|---|
| 2 | 1 | 1.0 |
| 10 | 3 | -1.0 |
| nominal | 2 | 0.5 |

Over 2 samples:

| Figure | Min | Max | Mean | Sigma |
|---|---|---|---|---|
| a | 1 | 3 | 2 | 1.41 |
| b | -1 | 1 | 0 | 1.41 |

}

test table-failed {a run that printed no figure is listed with its reason and left out of the statistics} -body {
    set folder [makeDirectory runs_failed]
    write_runs $folder {
        tt_sample_1 "a = 1\n"
        tt_sample_2 "a = 2\n"
        tt_sample_3 "testmode: ngspice, testmode: tran simulation(s) aborted (see testmode.log)\n"
    }
    sample_table::main a [list $folder]
} -match glob -output {*| 3 | failed |*Over 2 samples:*| a | 1 | 2 | 1.5 | 0.707 |*Failed runs:*- 3: testmode: ngspice, testmode: tran simulation(s) aborted (see testmode.log)*}

test table-garbled {a figure that is no number counts as missing} -body {
    set folder [makeDirectory runs_garbled]
    write_runs $folder {tt_sample_1 "a = 1.2.3\n"}
    sample_table::main a [list $folder]
} -match glob -output {*| 1 | failed |*- 1: a = 1.2.3*}

test table-empty {a folder without runs fails} -body {
    sample_table::main a [list [makeDirectory runs_none]]
} -returnCodes error -match glob -result {no runs under *}
