# Command bench model: block runs of the extracted channel, the real-number model in Icarus, and the transistors' f0

source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] waveform.tcl]
source [file join [file dirname [file normalize [info script]]] thd.tcl]
source [file join [file dirname [file normalize [info script]]] level.tcl]

namespace eval model {
    # Half-width of the tanh fit printed beside each OTA's parameters, V. Over
    # +-160 mV the fitted Ib / VL lands about 2 % above the slope at zero,
    # because the bump pair holds gm flat and then saturates more sharply than
    # a tanh, so the parameters take VL from the slope at zero instead.
    variable range 0.16

    # Largest slope of a saturated end, as a fraction of the slope at zero
    variable flat 0.05

    # Input level of the f0 shift that the model and the transistors are
    # compared at, mVrms, and the small level of the model's reference tones
    variable shift_level 50.0
    variable small_level 1.0

    variable sources {model/shrellow_model.sv model/ota.sv model/comparator.sv model/meter_power.sv rtl/f0_meter.sv model/model_bench.sv}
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
            set step [level::solve $damped $gradient]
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

# Index of x = 0 in the middle of a sweep of at least minimum numeric pairs
proc model::middle {xs ys minimum what} {
    set count [llength $xs]
    if {$count < $minimum || $count != [llength $ys]} {
        error "$what need $minimum or more pairs of x and y"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    set middle [expr {$count / 2}]
    if {abs([lindex $xs $middle]) > 1e-9} {
        error "the sweep has no point at zero in its middle"
    }
    return $middle
}

# Slope of a sweep at x = 0, from the central differences over the two
# nearest pairs of points (Richardson extrapolation), which cancels the
# curvature that a difference over one pair keeps
proc model::slope_at_zero {xs ys} {
    set middle [model::middle $xs $ys 5 "a slope at zero"]
    set near [expr {[lindex $xs $middle+1] - [lindex $xs $middle-1]}]
    set far [expr {[lindex $xs $middle+2] - [lindex $xs $middle-2]}]
    if {$near <= 0 || $far <= 0} {
        error "the sweep does not rise"
    }
    if {abs($far - 2 * $near) > 1e-6 * $far} {
        error "the sweep's steps about zero are not even"
    }
    set inner [expr {([lindex $ys $middle+1] - [lindex $ys $middle-1]) / $near}]
    set outer [expr {([lindex $ys $middle+2] - [lindex $ys $middle-2]) / $far}]
    return [expr {(4 * $inner - $outer) / 3.0}]
}

# Saturated ends of a transconductor's curve: on each side of x = 0, the
# middle of the flattest step, which must be flatter than flat times gm0.
# Beyond it the curve may droop or, where the OTA's output is the swept node,
# break away near the rail. Returns a dict of low and high (the currents) and
# x_low and x_high (where they were found).
proc model::saturation {xs ys gm0} {
    variable flat
    set count [llength $xs]
    set middle [model::middle $xs $ys 8 "saturated ends"]

    foreach side {low high} first [list 0 [expr {$middle + 1}]] last [list [expr {$middle - 2}] [expr {$count - 2}]] {
        set best ""
        for {set k $first} {$k <= $last} {incr k} {
            set step [expr {[lindex $xs $k+1] - [lindex $xs $k]}]
            if {$step <= 0} {
                error "the sweep does not rise"
            }
            set slope [expr {abs([lindex $ys $k+1] - [lindex $ys $k]) / $step}]
            if {$best eq "" || $slope < $best} {
                set best $slope
                set place $k
            }
        }
        if {$best eq "" || $best > $flat * abs($gm0)} {
            error "the curve does not saturate on its $side side"
        }
        dict set result $side [expr {([lindex $ys $place] + [lindex $ys $place+1]) / 2.0}]
        dict set result x_$side [expr {([lindex $xs $place] + [lindex $xs $place+1]) / 2.0}]
    }
    return $result
}

# One OTA's curve, sign +1 or -1 as it is wired: Ib from the saturated ends
# and VL from the slope at zero, so that Ib / VL is the small-signal gm, and
# beside them the tanh fit over the central range. Returns a dict of ib, vl,
# gm0, x_low, x_high, fit_ib, fit_vl and fit_rms.
proc model::characterise {xs ys sign} {
    variable range
    set gm0 [expr {$sign * [model::slope_at_zero $xs $ys]}]
    if {$gm0 <= 0} {
        error "the slope at zero has the wrong sign"
    }
    set ends [model::saturation $xs $ys $gm0]
    set ib [expr {$sign * ([dict get $ends high] - [dict get $ends low]) / 2.0}]
    if {$ib <= 0} {
        error "the saturated ends do not rise with sign $sign"
    }

    set kept_xs {}
    set kept_ys {}
    foreach x $xs y $ys {
        if {abs($x) <= $range + 1e-9} {
            lappend kept_xs $x
            lappend kept_ys $y
        }
    }
    set fit [model::fit_tanh $kept_xs $kept_ys $sign]

    return [dict create ib $ib vl [expr {$ib / $gm0}] gm0 $gm0 \
        x_low [dict get $ends x_low] x_high [dict get $ends x_high] \
        fit_ib [dict get $fit ib] fit_vl [dict get $fit vl] fit_rms [dict get $fit rms]]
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

# The model's complex gain at one tone and level, A = 1, as {frequency re im}.
# The input is the model bench's sine from time 0, so its phasor is taken from
# the same times as vout's.
proc model::level_point {folder frequency level} {
    set amplitude [expr {$level * sqrt(2) * 1e-3}]
    set table [model::tone_wave $folder $frequency $amplitude]
    set times [dict get $table 0]
    set omega [expr {2 * acos(-1) * $frequency}]
    set inputs [lmap t $times {expr {$amplitude * sin($omega * $t)}}]
    lassign [level::phasor $times $inputs $frequency] in_re in_im
    lassign [level::phasor $times [dict get $table 1] $frequency] out_re out_im
    set power [expr {$in_re ** 2 + $in_im ** 2}]
    return [list $frequency [expr {($out_re * $in_re + $out_im * $in_im) / $power}] \
        [expr {($out_im * $in_re - $out_re * $in_im) / $power}]]
}

# The model's figures at shift_level against its own tones at small_level,
# the three tones about its f0 as the level bench places them
proc model::level_shift {folder f0} {
    variable shift_level
    variable small_level
    set tones [level::tones $f0]
    set reference [lmap tone $tones {model::level_point $folder $tone $small_level}]
    set points [lmap tone $tones {model::level_point $folder $tone $shift_level}]
    return [level::figures $reference $points]
}

# The transistors' figures at shift_level, as the level bench finds them: ac
# points at the three tones about the ac f0, and a transient of each tone
proc model::transistor_shift {folder header netlist f0} {
    variable shift_level
    set benches [file join $spice::root benches]
    set tones [level::tones $f0]
    set amplitude [expr {$shift_level * sqrt(2) * 1e-3}]
    set jobs {}
    foreach tone $tones index {1 2 3} {
        lappend jobs level_$index [spice::compose [file join $benches level.sp] $header $netlist $folder \
            [list ".param amplitude=$amplitude frequency=$tone run=$index"]]
    }
    foreach tone $tones index {1 2 3} {
        lappend jobs level_ac_$index [spice::compose [file join $benches level_ac.sp] $header $netlist $folder \
            [list ".param tone=$tone"]]
    }
    set logs [spice::run_all $folder $jobs 3]
    set reference {}
    set points {}
    foreach tone $tones index {1 2 3} {
        set log [dict get $logs level_ac_$index]
        lappend reference [list $tone [spice::value $log gain_re] [spice::value $log gain_im]]
        lappend points [list $tone {*}[level::gain [file join $folder level_wave_$index] $tone]]
    }
    return [level::figures $reference $points]
}

# Block runs of the extracted channel with vout and v1 held, of the core's
# test mode, and of the trim, then the transistors' ac f0. Returns the model's
# parameters, the fits, the test legs, the noise spectra and the f0 as a dict.
proc model::blocks {folder header netlist sweep} {
    set benches [file join $spice::root benches]
    set jobs {}
    set decks {model_loop model_gm1 model_nodes model_test model_trim ac}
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
    set log [dict get $logs model_test]
    foreach name {leg_icmp_na leg_istep_na leg_irst_na} {
        dict set result legs $name [spice::value $log $name]
    }
    dict set result f0_transistor [spice::value [dict get $logs ac] f0_hz]

    # Each OTA's curve at zero output voltage, currents in nA, and the output
    # conductance at zero input. The nested sweeps of test mode give it from
    # the outer sweep's -20, 0 and +20 mV, and Gm2 and each Gm1 leg from a
    # sweep of their output of its own.
    set wiring {
        gm1_1 1 1 go_1 gm1_2 1 1 go_2 gm1_4 1 1 go_4 gm1_test 1 3 nested
        gm2 1 1 go2 gm3 -1 1 none gm4 -1 1 none gm4_test 1 3 nested
    }
    set outputs {-0.02 0.0 0.02}
    foreach {name sign count conductance} $wiring {
        set runs [model::segments $folder model_$name $count]
        lassign [lindex $runs [expr {$count / 2}]] xs ys
        set middle [expr {[llength $xs] / 2}]
        if {abs([lindex $xs $middle]) > 1e-9} {
            error "model_$name: the sweep has no point at zero"
        }
        set curves($name) [list $xs [lmap y $ys {expr {1e9 * $y}}]]
        switch -- $conductance {
            nested {
                set currents [lmap run $runs {lindex $run 1 $middle}]
                set go($name) [expr {-[model::slope $outputs $currents]}]
            }
            none {}
            default {
                lassign [model::curve $folder model_$conductance] xs ys
                set go($name) [expr {-[model::slope $xs $ys]}]
            }
        }
    }

    # Gm4 senses vout, so its sweep also carries every other conductance on
    # vout. The code-1 sweep of Gm1, read with Gm4's input held, is exactly
    # that conductance, and comes off Gm4's curve before the fit.
    lassign $curves(gm4) xs ys
    set curves(gm4) [list $xs [lmap x $xs y $ys {expr {$y + 1e9 * $go(gm1_1) * $x}}]]

    # Ib and VL of each OTA
    foreach {name sign count conductance} $wiring {
        if {[catch {model::characterise {*}$curves($name) $sign} fit]} {
            error "model_$name: $fit"
        }
        dict set fits $name $fit
        set suffix [string range $name 2 end]
        dict set parameters ib$suffix [expr {1e-9 * [dict get $fit ib]}]
        dict set parameters vl$suffix [dict get $fit vl]
    }
    dict set result fits $fits

    # vout carries Gm1, Gm3, Gm4 and the cells. Code 3 less code 2 gives the
    # code-1 leg, code 1 less that leg gives Gm3, Gm4 and the cells together,
    # which Gm3 and Gm4 share in proportion to their tail currents, and codes 2
    # and 4 less the two give their legs. In test mode Gm1 is on its code-4 leg, which leaves the rest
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

# The model's vout under a sine of amplitude V peak, A = 1, as a table of
# time and vout
proc model::tone_wave {folder frequency amplitude} {
    variable tones
    set name model_tone_[incr tones]
    model::icarus $folder [list +mode=tone +code=1 +amplitude=$amplitude +frequency=$frequency +wave=$name]
    return [waveform::read_table [file join $folder $name] 2]
}

# THD of the model at a level in mVrms, A = 1
proc model::tone {folder frequency level} {
    set table [model::tone_wave $folder $frequency [expr {$level * sqrt(2) * 1e-3}]]
    set percent [thd::percent [dict get $table 0] [dict get $table 1] $frequency]
    puts [format "model_thd_%s_pct = %.4f" [string map {. p} $level] $percent]
    return $percent
}

# With MODEL_SWEEP=1 in the environment (make model-sweep) the bench also runs
# the noise at codes 2 to 5 and a THD sweep in steps of 1.5 dB.
proc model::main {} {
    variable sources
    variable tones 0
    variable shift_level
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
        dict with fit {}
        puts [format "%s: ib %.4f nA, vl %.2f mV, slope at zero %.3f nS, saturated at %+.3f and %+.3f V, tanh fit ib %.4f nA, vl %.2f mV, gm %.3f nS, rms %.2f %% of ib" \
            $name $ib [expr {1e3 * $vl}] $gm0 $x_low $x_high $fit_ib [expr {1e3 * $fit_vl}] \
            [expr {$fit_ib / $fit_vl}] [expr {100 * $fit_rms}]]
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
    # f0 shift at one level, the model against the transistors
    set model_level [model::level_shift $folder $f0_model]
    set transistor_level [model::transistor_shift $folder $header $netlist $f0_transistor]
    foreach {name figures} [list model $model_level transistor $transistor_level] {
        puts [format "%s level %.1f mVrms: f0 %.3f Hz (shift %+.3f %%), Q %.4f, gain %.5f, gain change at f0 %+.3f dB" \
            $name $shift_level [dict get $figures f0] [dict get $figures shift] [dict get $figures q] \
            [dict get $figures gain] [dict get $figures change]]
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
    set name [string map {. p} [format %g $shift_level]]
    puts [format "f0_shift_%s_model_pct = %.4f" $name [dict get $model_level shift]]
    puts [format "f0_shift_%s_transistor_pct = %.4f" $name [dict get $transistor_level shift]]
    puts [format "f0_shift_err_pp = %.4f" [expr {[dict get $model_level shift] - [dict get $transistor_level shift]}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
