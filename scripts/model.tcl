# Command bench model: block runs of the filter core, the real-number model in Icarus, and the transistors' f0

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] thd.tcl]

namespace eval model {
    # Half-width of the fitted part of each OTA's curve, V. Over +-400 mV the
    # tanh's Ib / VL lands about 5 % above the slope at zero, because the bump pair holds gm flat and then saturates more
    # sharply than a tanh, and the model's f0 would follow it.
    variable range 0.16
    variable sources {model/shrellow_model.sv model/ota.sv model/comparator.sv model/meter_power.sv rtl/f0_meter.sv model/model_bench.sv}
}

# Solves A x = b by Gaussian elimination with partial pivoting
proc model::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0.0} {
            error "singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $solution $k]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Least-squares fit of y = sign * ib * tanh((x - x0) / vl) + i0 over the whole
# curve (Levenberg-Marquardt), sign being +1 or -1 as the OTA is wired.
# Returns a dict of ib, vl, x0, i0, the slope at x = x0 (gm = ib / vl), and the
# rms residual as a fraction of ib.
proc model::fit_tanh {xs ys sign} {
    set count [llength $xs]
    if {$count < 8 || $count != [llength $ys]} {
        error "a tanh fit needs 8 or more pairs of x and y"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }

    # start from the ends and the slope at the middle
    set first [lindex $ys 0]
    set last [lindex $ys end]
    set i0 [expr {($first + $last) / 2.0}]
    set ib [expr {$sign * ($last - $first) / 2.0}]
    if {$ib <= 0} {
        error "the curve does not rise with sign $sign"
    }
    set middle [expr {$count / 2}]
    set slope [expr {([lindex $ys [expr {$middle + 1}]] - [lindex $ys [expr {$middle - 1}]]) \
        / ([lindex $xs [expr {$middle + 1}]] - [lindex $xs [expr {$middle - 1}]])}]
    if {$sign * $slope <= 0} {
        error "the curve's slope at its middle has the wrong sign"
    }
    set parameters [list $ib [expr {$ib / ($sign * $slope)}] 0.0 $i0]

    set damping 1e-3
    set error [model::tanh_error $xs $ys $sign $parameters]
    for {set iteration 0} {$iteration < 200} {incr iteration} {
        lassign $parameters ib vl x0 i0
        set normal [lrepeat 4 [lrepeat 4 0.0]]
        set gradient [lrepeat 4 0.0]
        foreach x $xs y $ys {
            set u [expr {($x - $x0) / $vl}]
            set t [expr {tanh($u)}]
            set s2 [expr {1.0 - $t * $t}]
            set residual [expr {$y - ($sign * $ib * $t + $i0)}]
            set row [list [expr {$sign * $t}] [expr {-$sign * $ib * $s2 * $u / $vl}] \
                [expr {-$sign * $ib * $s2 / $vl}] 1.0]
            for {set j 0} {$j < 4} {incr j} {
                lset gradient $j [expr {[lindex $gradient $j] + [lindex $row $j] * $residual}]
                for {set k 0} {$k < 4} {incr k} {
                    lset normal $j $k [expr {[lindex $normal $j $k] + [lindex $row $j] * [lindex $row $k]}]
                }
            }
        }
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set j 0} {$j < 4} {incr j} {
                lset damped $j $j [expr {[lindex $normal $j $j] * (1.0 + $damping)}]
            }
            set step [model::solve $damped $gradient]
            set trial [lmap p $parameters d $step {expr {$p + $d}}]
            if {[lindex $trial 0] > 0 && [lindex $trial 1] > 0} {
                set trial_error [model::tanh_error $xs $ys $sign $trial]
                if {$trial_error < $error} {
                    set change [expr {($error - $trial_error) / $error}]
                    set parameters $trial
                    set error $trial_error
                    set damping [expr {max($damping / 10.0, 1e-9)}]
                    set improved 1
                    break
                }
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved || $change < 1e-12} break
    }

    lassign $parameters ib vl x0 i0
    return [dict create ib $ib vl $vl x0 $x0 i0 $i0 gm [expr {$ib / $vl}] \
        rms [expr {sqrt($error / $count) / $ib}]]
}

proc model::tanh_error {xs ys sign parameters} {
    lassign $parameters ib vl x0 i0
    set sum 0.0
    foreach x $xs y $ys {
        set sum [expr {$sum + ($y - ($sign * $ib * tanh(($x - $x0) / $vl) + $i0)) ** 2}]
    }
    return $sum
}

# Least-squares slope of y over x
proc model::slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a slope needs two or more pairs of x and y"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
    }
    if {$sxx == 0.0} {
        error "every x is the same"
    }
    return [expr {$sxy / $sxx}]
}

# Two columns of a wrdata table: the sweep and one vector
proc model::curve {folder name} {
    set table [waveform::read_table [file join $folder $name] 2]
    return [list [dict get $table 0] [dict get $table 1]]
}

# A nested dc sweep written by wrdata: the inner sweep and one vector, split
# into count runs of the inner sweep
proc model::segments {folder name count} {
    set path [file join $folder $name]
    set lines [split [spice::read_file $path table] \n]
    set xs {}
    set ys {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || ![string is double -strict [lindex $line 0]]} continue
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: cannot read '$line'"
        }
        lappend xs [lindex $line 0]
        lappend ys [lindex $line 1]
    }
    set length [expr {[llength $xs] / $count}]
    if {$length < 8 || $length * $count != [llength $xs]} {
        error "$path holds [llength $xs] rows, not $count sweeps"
    }
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set first [expr {$k * $length}]
        set last [expr {$first + $length - 1}]
        lappend result [list [lrange $xs $first $last] [lrange $ys $first $last]]
    }
    return $result
}

# Value of a spectrum at frequency, interpolated in log-log
proc model::spectrum_at {frequencies densities frequency} {
    set count [llength $frequencies]
    if {$frequency <= [lindex $frequencies 0]} {
        return [lindex $densities 0]
    }
    if {$frequency >= [lindex $frequencies end]} {
        return [lindex $densities end]
    }
    for {set k 1} {$k < $count} {incr k} {
        set upper [lindex $frequencies $k]
        if {$upper >= $frequency} {
            set lower [lindex $frequencies [expr {$k - 1}]]
            set low [lindex $densities [expr {$k - 1}]]
            set high [lindex $densities $k]
            set fraction [expr {log($frequency / $lower) / log($upper / $lower)}]
            return [expr {exp(log($low) + $fraction * (log($high) - log($low)))}]
        }
    }
}

# Input-referred noise in Vrms, 100 Hz to 10 kHz, through the model's small-signal
# equations: output noise over the peak gain, as the noise bench takes it.
# out and v1 are {frequencies densities} of the noise currents into the held
# vout and v1 (A/sqrt(Hz)), source is the input's own density (V/sqrt(Hz)).
proc model::input_noise {parameters gm1 go1 out v1 source} {
    dict with parameters {}
    set gm2 [expr {$ib2 / $vl2}]
    set gm3 [expr {$ib3 / $vl3}]
    set gm4 [expr {$ib4 / $vl4}]
    set c_vout [expr {$c1 + $c_load + $c_trim}]
    set g_vout [expr {$go1 + $go3 + $go4 + $gm4}]

    set points 4000
    set total 0.0
    set peak 0.0
    set last_f 0.0
    set last_s 0.0
    for {set k 0} {$k <= $points} {incr k} {
        set f [expr {100.0 * 100.0 ** ($k / double($points))}]
        set omega [expr {2 * acos(-1) * $f}]
        set b_re $go2
        set b_im [expr {$omega * $c2}]
        set d_re [expr {$g_vout * $go2 - $omega ** 2 * $c_vout * $c2 + $gm2 * $gm3}]
        set d_im [expr {$omega * ($c_vout * $go2 + $c2 * $g_vout)}]
        set d2 [expr {$d_re ** 2 + $d_im ** 2}]
        set b2 [expr {$b_re ** 2 + $b_im ** 2}]
        set s_out [model::spectrum_at {*}$out $f]
        set s_v1 [model::spectrum_at {*}$v1 $f]
        set s [expr {$b2 / $d2 * ($s_out ** 2 + ($gm1 * $source) ** 2) + $gm3 ** 2 / $d2 * $s_v1 ** 2}]
        set peak [expr {max($peak, $gm1 * sqrt($b2 / $d2))}]
        if {$k > 0} {
            set total [expr {$total + 0.5 * ($s + $last_s) * ($f - $last_f)}]
        }
        set last_f $f
        set last_s $s
    }
    return [expr {sqrt($total) / $peak}]
}

# Block runs of the core with its ports held and of the nodes with their cells,
# then the transistors' ac f0. Returns the model's parameters, the fits, the
# test legs, the noise spectra and the f0 as a dict.
proc model::blocks {folder header netlist sweep} {
    variable range
    set benches [file join $spice::root benches]
    set jobs {}
    set decks {model_nodes model_loop model_gm1 model_trim ac}
    if {$sweep} {
        lappend decks model_noise_codes
    }
    foreach name $decks {
        lappend jobs $name [spice::compose [file join $benches $name.sp] $header $netlist $folder]
    }
    set logs [spice::run_all $folder $jobs 2]
    foreach name [lsearch -all -inline -glob $decks model_*] {
        if {$name eq "model_nodes" || $name eq "model_trim"} continue
        if {![regexp {block runs done} [dict get $logs $name]]} {
            error "the block runs of $name stopped early (see $folder/$name.log)"
        }
    }
    # The transient fallback found a wrong operating point at ss_cold when Gm1
    # was off, so it voids a block run. Only the trim's open plate has no DC
    # path, and model_trim converges by the fallback at every corner.
    dict for {name log} $logs {
        if {[regexp {Transient op finished} $log]} {
            if {$name ne "model_trim"} {
                error "$name: an operating point converged only by the transient fallback (see $folder/$name.log)"
            }
            puts "note: the operating point of $name converged by the transient fallback"
        }
    }
    set log [dict get $logs model_gm1]
    foreach name {leg_icmp_na leg_istep_na leg_irst_na} {
        dict set result legs $name [spice::value $log $name]
    }
    dict set result f0_transistor [spice::value [dict get $logs ac] f0_hz]

    # Tanh fits at zero output voltage, over the central range of the sweep,
    # currents in nA while fitting. The nested sweeps also give the output
    # conductance at zero input, from the outer sweep's -20, 0 and +20 mV.
    set wiring {
        gm1_1 1 3 gm1_2 1 3 gm1_4 1 3 gm1_test 1 3 gm2 1 3 gm3 -1 1 gm4 -1 1 gm4_test 1 3
    }
    set outputs {-0.02 0.0 0.02}
    foreach {name sign count} $wiring {
        set runs [model::segments $folder model_$name $count]
        lassign [lindex $runs [expr {$count / 2}]] xs ys
        set kept_xs {}
        set kept_ys {}
        foreach x $xs y $ys {
            if {abs($x) <= $range + 1e-9} {
                lappend kept_xs $x
                lappend kept_ys [expr {1e9 * $y}]
            }
        }
        set fit [model::fit_tanh $kept_xs $kept_ys $sign]
        dict set fit saturated [expr {1e9 * abs([lindex $ys end] - [lindex $ys 0]) / 2.0}]
        set middle [expr {[llength $xs] / 2}]
        if {abs([lindex $xs $middle]) > 1e-9} {
            error "model_$name: the sweep has no point at zero"
        }
        dict set fit gm_zero [expr {abs([model::slope [lrange $xs $middle-1 $middle+1] [lrange $ys $middle-1 $middle+1]])}]
        dict set result fits $name $fit
        set suffix [string range $name 2 end]
        dict set parameters ib$suffix [expr {1e-9 * [dict get $fit ib]}]
        dict set parameters vl$suffix [dict get $fit vl]
        if {$count == 3} {
            set currents [lmap run $runs {lindex $run 1 $middle}]
            set go($name) [expr {-[model::slope $outputs $currents]}]
        }
    }

    # vout carries Gm1, Gm3 and Gm4. Code 3 less code 2 gives the code-1 leg,
    # code 1 less that leg gives Gm3 and Gm4 together, which share it in
    # proportion to their tail currents, and codes 2 and 4 less the two give
    # their legs. In test mode Gm1 is on its code-4 leg, which leaves the rest
    # of the two test sweeps' conductance to Gm4's test leg.
    lassign [model::curve $folder model_go_3] xs ys
    set go(code_3) [expr {-[model::slope $xs $ys]}]
    set ib3 [dict get $parameters ib3]
    set ib4 [dict get $parameters ib4]
    set go1_1 [expr {max(0.0, $go(code_3) - $go(gm1_2))}]
    set shared [expr {max(0.0, $go(gm1_1) - $go1_1)}]
    dict set parameters go2 [expr {max(0.0, $go(gm2))}]
    dict set parameters go3 [expr {$shared * $ib3 / ($ib3 + $ib4)}]
    dict set parameters go4 [expr {$shared * $ib4 / ($ib3 + $ib4)}]
    dict set parameters go1_1 $go1_1
    foreach leg {2 4} {
        dict set parameters go1_$leg [expr {max(0.0, $go(gm1_$leg) - $shared)}]
    }
    dict set parameters go1_test [dict get $parameters go1_4]
    set test_sum [expr {($go(gm1_test) + $go(gm4_test)) / 2.0}]
    dict set parameters go4_test [expr {max(0.0, $test_sum - [dict get $parameters go1_4] - [dict get $parameters go3])}]

    # noise current densities
    set spectra {vout_1 vout_6 v1}
    if {$sweep} {
        lappend spectra vout_2 vout_3 vout_4 vout_5
    }
    foreach name $spectra {
        lassign [model::curve $folder model_noise_$name] frequencies densities
        foreach density $densities {
            if {$density <= 0} {
                error "model_noise_$name holds a density of $density"
            }
        }
        dict set result noise $name [list $frequencies $densities]
    }

    # node capacitances
    set log [dict get $logs model_nodes]
    set bandpass [spice::value $log c_vout_bandpass_pf]
    set trim_log [dict get $logs model_trim]
    set trim [expr {[spice::value $trim_log c_trim_on_pf] - [spice::value $trim_log c_trim_off_pf]}]
    dict set parameters c1 [expr {1e-12 * ($bandpass - $trim)}]
    dict set parameters c_trim [expr {1e-12 * $trim}]
    dict set parameters c_load [expr {1e-12 * [spice::value $log c_load_pf]}]
    dict set parameters c2 [expr {1e-12 * [spice::value $log c_v1_pf]}]
    foreach name {c1 c_trim c_load c2} {
        if {[dict get $parameters $name] <= 0} {
            error "$name = [dict get $parameters $name] F is not a capacitance"
        }
    }

    dict set result parameters $parameters
    return $result
}

# Runs the compiled model bench with plusargs, and returns its output
proc model::icarus {folder arguments} {
    set here [pwd]
    cd $folder
    set status [catch {exec vvp -n model_bench.vvp +params=model_parameters.txt {*}$arguments 2>@1} output]
    cd $here
    if {$status != 0 || [regexp -nocase {fatal|error} $output]} {
        error "vvp [join $arguments]: [lindex [split $output \n] 0]"
    }
    return $output
}

# THD of the model at a level in mVrms, A = 1
proc model::tone {folder frequency level} {
    variable tones
    set name model_tone_[incr tones]
    set amplitude [expr {$level * sqrt(2) * 1e-3}]
    model::icarus $folder [list +mode=tone +code=1 +amplitude=$amplitude +frequency=$frequency +wave=$name]
    set table [waveform::read_table [file join $folder $name] 2]
    set percent [thd::percent [dict get $table 0] [dict get $table 1] $frequency]
    puts [format "model_thd_%s_pct = %.4f" [string map {. p} $level] $percent]
    return $percent
}

# With MODEL_SWEEP=1 in the environment (make model-sweep) the bench also runs
# the noise at codes 2 to 5 and a THD sweep in steps of 1.5 dB.
proc model::main {} {
    variable sources
    variable tones 0
    lassign [spice::environment] folder header netlist
    set sweep [expr {[info exists ::env(MODEL_SWEEP)] && $::env(MODEL_SWEEP) eq "1"}]
    set temperature [expr {[info exists ::env(SIGNOFF_TEMP)] ? $::env(SIGNOFF_TEMP) : 27.0}]

    # block runs, the transistors' f0 and the parameter list
    set blocks [model::blocks $folder $header $netlist $sweep]
    set parameters [dict get $blocks parameters]
    set channel [open [file join $folder model_parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel [format "%-10s %.6e" $name $value]
    }
    close $channel
    dict for {name fit} [dict get $blocks fits] {
        puts [format "%s: ib %.4f nA, vl %.2f mV, gm %.3f nS, slope at zero %.3f nS, ends of the sweep %.4f nA, fit rms %.2f %% of ib" \
            $name [dict get $fit ib] [expr {1e3 * [dict get $fit vl]}] [dict get $fit gm] \
            [expr {1e9 * [dict get $fit gm_zero]}] [dict get $fit saturated] [expr {100 * [dict get $fit rms]}]]
    }
    dict for {name value} [dict get $blocks legs] {
        puts "$name = $value"
    }

    # the model in Icarus
    set files [lmap file $sources {file join $spice::root $file}]
    if {[catch {exec iverilog -g2012 -o [file join $folder model_bench.vvp] {*}$files 2>@1} message]} {
        error "iverilog: $message"
    }
    set output [model::icarus $folder {+mode=impulse +code=1}]
    set f0_model [spice::value $output f0_model_hz]
    set q_model [spice::value $output q_model]

    set f0_transistor [dict get $blocks f0_transistor]

    # THD over input level at A = 1, at the model's f0
    if {$sweep} {
        lassign [thd::search [list model::tone $folder $f0_model] 10.0 [expr {2 ** 0.25}] 28 2.0] levels percents
    } else {
        lassign [thd::search [list model::tone $folder $f0_model] 10.0 [expr {sqrt(2)}] 14 2.0] levels percents
    }
    lassign [thd::largest_level $levels $percents 2.0] vin_max kind
    if {$kind ne "crossing"} {
        error "THD of the model does not cross 2 % between [lindex $levels 0] and [lindex $levels end] mVrms"
    }

    # input-referred noise at A = 6 and A = 1
    set source [expr {sqrt(4 * 1.380649e-23 * ($temperature + 273.15) * 10e3)}]
    set noise [dict get $blocks noise]
    dict with parameters {}
    set gm1_6 [expr {$ib1_2 / $vl1_2 + $ib1_4 / $vl1_4}]
    set vn_6 [model::input_noise $parameters $gm1_6 [expr {$go1_2 + $go1_4}] [dict get $noise vout_6] [dict get $noise v1] $source]
    set vn_1 [model::input_noise $parameters [expr {$ib1_1 / $vl1_1}] $go1_1 [dict get $noise vout_1] [dict get $noise v1] $source]

    if {$sweep} {
        foreach code {1 2 3 4 5 6} {
            set gm1 0.0
            set go1 0.0
            foreach leg {1 2 4} {
                if {$code & $leg} {
                    set gm1 [expr {$gm1 + [set ib1_$leg] / [set vl1_$leg]}]
                    set go1 [expr {$go1 + [set go1_$leg]}]
                }
            }
            set vn [model::input_noise $parameters $gm1 $go1 [dict get $noise vout_$code] [dict get $noise v1] $source]
            puts [format "vn_in_code%d_uv = %.3f" $code [expr {1e6 * $vn}]]
        }
    }
    puts "note: the model's noise is an estimate from .noise of the block runs, referred to the input through the model's small-signal equations"
    puts [format "f0_model_hz = %.3f" $f0_model]
    puts [format "q_model = %.4f" $q_model]
    puts [format "f0_transistor_hz = %.3f" $f0_transistor]
    puts [format "vin_max_mvrms = %.3f" $vin_max]
    puts [format "vn_in_a1_uv = %.3f" [expr {1e6 * $vn_1}]]
    puts [format "vn_in_a6_uv = %.3f" [expr {1e6 * $vn_6}]]
    puts [format "f0_err_pct = %.3f" [expr {100.0 * ($f0_model - $f0_transistor) / $f0_transistor}]]
    puts [format "dr_db = %.2f" [expr {20 * log10(1e-3 * $vin_max / $vn_6)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
