# Datasheet plots from a finished sign-off run of signoff/shrellow.toml
#
# usage: tclsh scripts/plots.tcl RUN OUT
#        tclsh scripts/plots.tcl level CURVES OUT
#   RUN     the run's folder (build/signoff/shrellow), with spec/ and spice/ in it
#   CURVES  make level-curves' folder (build/level_curves)
#   OUT     folder for the PNG files (doc)
#
# The ac and noise decks of the run are rerun in plain ngspice with a wrdata
# line added, because signoff keeps no waveforms of them. THD and the test-mode
# waveform are read from what the run left.

source [file join [file dirname [file normalize [info script]]] spice.tcl]

namespace eval plots {
    variable corner tt
}

# a copy of one run's deck with extra lines before each line that matches
proc plots::rerun {run bench work pattern extra} {
    variable corner
    set source [file join $run spec $bench $corner]
    set folder [file join $work $bench]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $source cells.spice] $folder
    file copy [file join $run spice .spiceinit] $folder

    set lines {}
    set found 0
    foreach line [split [spice::read_file [file join $source run.sp]] \n] {
        if {[regexp $pattern $line]} {
            lappend lines $extra
            incr found
        }
        lappend lines $line
    }
    if {!$found} {
        error "$bench deck has no line matching $pattern"
    }
    spice::write_file [file join $folder run.sp] [join $lines \n]

    if {[catch {exec sh -c "cd '$folder' && ngspice -b run.sp >run.log 2>&1"} message]} {
        error "$bench rerun failed: $message (see [file join $folder run.log])"
    }
    set log [spice::read_file [file join $folder run.log]]
    if {[regexp -line {^.*(Error|error:).*$} $log line]} {
        error "$bench rerun: $line"
    }
    return $folder
}

# wrdata columns: x y pairs, one line per point
proc plots::columns {path} {
    set rows {}
    foreach line [split [spice::read_file $path] \n] {
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2 || ![string is double -strict [lindex $fields 0]]} {
            error "unparsed line in $path: $line"
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        error "no data in $path"
    }
    return $rows
}

proc plots::gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

# ac response at codes 1 to 6
proc plots::codes {run work out} {
    set folder [rerun $run codes $work {^\s*meas ac gain max} \
        "  set appendwrite\n  wrdata [file join [file normalize $work] codes codes.dat] vm(vout)"]

    # appendwrite puts the six sweeps one after the other; a new sweep starts
    # where the frequency falls back
    set data [file join $folder codes_split.dat]
    set channel [open $data w]
    set previous 0
    set sweeps 0
    foreach row [columns [file join $folder codes.dat]] {
        lassign $row frequency magnitude
        if {$frequency < $previous} {
            puts $channel "\n"
            incr sweeps
        }
        set previous $frequency
        puts $channel "$frequency $magnitude"
    }
    close $channel
    if {$sweeps != 5} {
        error "codes rerun wrote [expr {$sweeps + 1}] sweeps, not 6"
    }

    gnuplot [subst {
        set terminal pngcairo size 640,420 font "sans,10" noenhanced
        set output "[file join $out ac_codes.png]"
        set logscale x
        set grid
        set xlabel "frequency (Hz)"
        set ylabel "gain (dB)"
        set key top right
        set yrange \[-30:20\]
        plot for \[code=0:5\] "$data" index code using 1:(20*log10(\$2)) with lines lw 2 title sprintf("A = %d", code + 1)
    }]
}

# input-referred noise density at A = 6
proc plots::noise {run work out} {
    # the spectra are in the plot before the totals
    set target [file join [file normalize $work] noise noise.dat]
    rerun $run noise $work {^\s*print vn_out_uv} \
        "setplot noise1\nwrdata $target inoise_spectrum\nsetplot noise2"
    columns $target

    gnuplot [subst {
        set terminal pngcairo size 640,420 font "sans,10" noenhanced
        set output "[file join $out noise_a6.png]"
        set logscale xy
        set grid
        set xlabel "frequency (Hz)"
        set ylabel "input-referred noise (nV/sqrt(Hz))"
        set key off
        plot "$target" using 1:(\$2*1e9) with lines lw 2
    }]
}

# THD over input level at A = 1, from the thd command's log
proc plots::thd {run out work} {
    variable corner
    set log [spice::read_file [file join $run spec thd $corner command.log]]
    set data [file join $work thd.dat]
    set points {}
    foreach {- whole fraction value} [regexp -all -inline -line {^thd_(\d+)p(\d+)_pct = (\S+)$} $log] {
        lappend points [list $whole.$fraction $value]
    }
    # the search runs its levels out of order
    spice::write_file $data [join [lmap point [lsort -real -index 0 $points] {join $point}] \n]\n
    if {[llength $points] < 2} {
        error "thd log has [llength $points] levels"
    }
    if {![regexp -line {^vin_max_mvrms = (\S+)$} $log -> limit]} {
        error "thd log has no vin_max_mvrms"
    }

    gnuplot [subst {
        set terminal pngcairo size 640,420 font "sans,10" noenhanced
        set output "[file join $out thd_level.png]"
        set logscale xy
        set grid
        set xlabel "input level (mVrms)"
        set ylabel "THD (%)"
        set key top left
        set xrange \[8:300\]
        set arrow from $limit, graph 0 to $limit, graph 1 nohead dt 2
        plot "$data" using 1:2 with linespoints lw 2 pt 7 title "A = 1, tone at f0", 2 with lines dt 3 title "2 %"
    }]
}

# f0 shift, Q and gain change against input level, from make level-curves
proc plots::level {curves out work} {
    set corners {tt ss_cold ff_hot}
    set plots {}
    foreach corner $corners {
        set path [file join $curves $corner level_points.txt]
        set text [spice::read_file $path]
        if {![regexp -line {^# small-signal fit: f0 (\S+) Hz} $text -> f0]} {
            error "$path has no small-signal fit"
        }
        set rows {}
        foreach line [split $text \n] {
            if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != 5} {
                error "unparsed line in $path: $line"
            }
            foreach field $fields {
                if {![string is double -strict $field]} {
                    error "unparsed line in $path: $line"
                }
            }
            lassign $fields level frequency q gain change
            lappend rows [format "%s %.4f %s %s" $level [expr {100.0 * ($frequency / $f0 - 1)}] $q $change]
        }
        if {[llength $rows] < 2} {
            error "$path has [llength $rows] levels"
        }
        set data [file join $work level_$corner.dat]
        spice::write_file $data [join $rows \n]\n
        lappend plots $data $corner
    }

    set lines {}
    foreach column {2 3 4} {
        set entries {}
        foreach {data corner} $plots {
            lappend entries "\"$data\" using 1:$column with linespoints lw 2 pt 7 title \"$corner\""
        }
        lappend lines [join $entries ", "]
    }
    gnuplot [subst {
        set terminal pngcairo size 640,720 font "sans,10" noenhanced
        set output "[file join $out level_curves.png]"
        set multiplot layout 3,1
        set logscale x
        set grid
        set xrange \[4:170\]
        set xtics (5, 10, 20, 35, 50, 70, 100, 150)
        set key bottom left
        set ylabel "f0 shift (%)"
        set yrange \[-25:1\]
        plot [lindex $lines 0], -2 with lines dt 2 lc rgb "black" title "-2 %"
        set ylabel "Q"
        set yrange \[2:4.5\]
        plot [lindex $lines 1]
        set ylabel "gain change at f0 (dB)"
        set xlabel "input level at A = 1 (mVrms)"
        set yrange \[-6:0.5\]
        plot [lindex $lines 2], -1 with lines dt 2 lc rgb "black" title "-1 dB"
        unset multiplot
    }]
}

# test-mode transient: vout, hold and the code frame
proc plots::testmode {run out work} {
    variable corner
    set folder [file join $run spec testmode $corner]
    set log [spice::read_file [file join $folder command.log]]
    if {![regexp -line {^code = (\d+)$} $log -> code]} {
        error "testmode log has no code"
    }

    # every tenth point is plenty for a picture
    set data [file join $work testmode.dat]
    set input [open [file join $folder testmode.txt] r]
    set output [open $data w]
    gets $input header
    if {![string match *v(vout)* $header]} {
        close $input
        close $output
        error "testmode.txt has no vout column"
    }
    set index 0
    set first ""
    set last ""
    while {[gets $input line] >= 0} {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 6] > 0.6} {
            if {$first eq ""} {
                set first [lindex $fields 0]
            }
            set last [lindex $fields 0]
        }
        if {$index % 10 == 0} {
            puts $output $line
        }
        incr index
    }
    close $input
    close $output
    if {$first eq ""} {
        error "testmode.txt has no sdo_valid frame"
    }
    set from [expr {($first - 20e-6) * 1e3}]
    set to [expr {($last + 20e-6) * 1e3}]

    gnuplot [subst {
        set terminal pngcairo size 640,640 font "sans,10" noenhanced
        set output "[file join $out testmode.png]"
        set multiplot layout 3,1
        set grid
        set xrange \[0:5.6\]
        set ylabel "vout - vcm (mV)"
        set key off
        set title "test mode at tt, code $code"
        plot "$data" using (\$1*1e3):((\$2-\$3)*1e3) with lines lw 1
        set title ""
        set xlabel "time (ms)"
        set ylabel "logic (V)"
        set key top left
        set yrange \[-0.1:3.9\]
        plot "$data" using (\$1*1e3):4 with lines lw 2 title "hold", \
             "$data" using (\$1*1e3):(\$7+1.3) with lines lw 2 title "sdo_valid + 1.3", \
             "$data" using (\$1*1e3):(\$6+2.6) with lines lw 2 title "sdo + 2.6"
        set title "the code frame, MSB first on clk"
        set xrange \[$from:$to\]
        set yrange \[-0.1:2.6\]
        plot "[file join $folder testmode.txt]" every ::1 using (\$1*1e3):(\$7) with lines lw 2 title "sdo_valid", \
             "" every ::1 using (\$1*1e3):(\$6+1.3) with lines lw 2 title "sdo + 1.3", \
             "" every ::1 using (\$1*1e3):(\$5*0.5+1.3*0) with lines lw 1 lc "gray" title "clk / 2"
        unset multiplot
    }]
}

proc plots::main {arguments} {
    if {[lindex $arguments 0] eq "level" && [llength $arguments] == 3} {
        lassign $arguments - curves out
        set work [file normalize build/plots]
        file mkdir $work $out
        level [file normalize $curves] [file normalize $out] $work
        return
    }
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/plots.tcl RUN OUT, or tclsh scripts/plots.tcl level CURVES OUT"
    }
    lassign $arguments run out
    set run [file normalize $run]
    set out [file normalize $out]
    set work [file normalize build/plots]
    file mkdir $work $out

    codes $run $work $out
    noise $run $work $out
    thd $run $out $work
    testmode $run $out $work
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
