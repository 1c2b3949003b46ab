# Reading the data behind the datasheet plots

source [file join $here .. scripts plots.tcl]

test plots-columns-read {two columns of wrdata are read as rows} -setup {
    set path [makeFile "1.0e+02 2.5e-06\n2.0e+02 1.5e-06\n" wrdata_good.dat]
} -body {
    plots::columns $path
} -result {{1.0e+02 2.5e-06} {2.0e+02 1.5e-06}}

test plots-columns-garbled {a line that is not numbers stops the plot} -setup {
    set path [makeFile "1.0e+02 2.5e-06\nError: no such vector\n" wrdata_bad.dat]
} -body {
    plots::columns $path
} -returnCodes error -match glob -result {unparsed line*}

test plots-columns-empty {an empty file stops the plot} -setup {
    set path [makeFile "" wrdata_empty.dat]
} -body {
    plots::columns $path
} -returnCodes error -match glob -result {no data*}

test plots-thd-no-limit {a thd log without its interpolated level stops the plot} -setup {
    set run [file join [configure -tmpdir] plots_run]
    file mkdir [file join $run spec thd tt]
    set channel [open [file join $run spec thd tt command.log] w]
    puts $channel "thd_10p000_pct = 0.17\nthd_14p142_pct = 0.25\nthd_20p000_pct = 0.34"
    close $channel
} -body {
    plots::thd $run [configure -tmpdir] [configure -tmpdir]
} -cleanup {
    file delete -force $run [file join [configure -tmpdir] thd.dat]
} -returnCodes error -result {thd log has no vin_max_mvrms}

test plots-level-garbled {a garbled line of the level curves stops the plot} -setup {
    set curves [file join [configure -tmpdir] level_curves]
    foreach corner {tt ss_cold ff_hot} {
        file mkdir [file join $curves $corner]
        file copy -force [file join $here cases level_points_good.txt] [file join $curves $corner level_points.txt]
    }
    file copy -force [file join $here cases level_points_garbled.txt] [file join $curves ss_cold level_points.txt]
} -body {
    plots::level $curves [configure -tmpdir] [configure -tmpdir]
} -cleanup {
    file delete -force $curves {*}[glob -nocomplain [file join [configure -tmpdir] level_*.dat]]
} -returnCodes error -match glob -result {unparsed line in *ss_cold*level_points.txt:   70.000   1168.7852   3.7563*}

test plots-level-no-fit {level curves without their small-signal fit stop the plot} -setup {
    set curves [file join [configure -tmpdir] level_curves]
    foreach corner {tt ss_cold ff_hot} {
        file mkdir [file join $curves $corner]
        file copy -force [file join $here cases level_points_good.txt] [file join $curves $corner level_points.txt]
    }
    set channel [open [file join $curves tt level_points.txt] w]
    puts $channel "   5.000   1355.5586   4.1992   1.02757   -0.0053\n  10.000   1354.4631   4.1966   1.02754   -0.0071"
    close $channel
} -body {
    plots::level $curves [configure -tmpdir] [configure -tmpdir]
} -cleanup {
    file delete -force $curves
} -returnCodes error -match glob -result {*tt*level_points.txt has no small-signal fit}
