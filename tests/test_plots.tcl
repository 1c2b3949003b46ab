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
