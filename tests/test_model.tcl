# Fits, tables and noise of the model bench, and the model itself on ideal parameters

source [file join $here .. scripts model.tcl]

proc tanh_curve {ib vl x0 i0 sign} {
    set xs {}
    set ys {}
    for {set k -20} {$k <= 20} {incr k} {
        set x [expr {0.02 * $k}]
        lappend xs $x
        lappend ys [expr {$sign * $ib * tanh(($x - $x0) / $vl) + $i0}]
    }
    return [list $xs $ys]
}

proc write_case {name text} {
    return [makeFile $text $name]
}

test fit-known-tanh {a tanh curve gives back its Ib, VL, centre and offset} -body {
    lassign [tanh_curve 14.0 0.15 0.003 0.2 1] xs ys
    set fit [model::fit_tanh $xs $ys 1]
    lmap name {ib vl x0 i0} {format %.4f [dict get $fit $name]}
} -result {14.0000 0.1500 0.0030 0.2000}

test fit-falling-tanh {a falling curve fits with sign -1, and VL is not halved or doubled} -body {
    lassign [tanh_curve 4.0 0.30 -0.01 0.0 -1] xs ys
    set fit [model::fit_tanh $xs $ys -1]
    list [format %.4f [dict get $fit ib]] [format %.4f [dict get $fit vl]] [format %.3f [dict get $fit gm]]
} -result {4.0000 0.3000 13.333}

test fit-wrong-sign {a curve wired the other way round fails} -body {
    lassign [tanh_curve 14.0 0.15 0.0 0.0 1] xs ys
    model::fit_tanh $xs $ys -1
} -returnCodes error -result {the curve does not rise with sign -1}

test fit-garbled {a value that is no number fails} -body {
    lassign [tanh_curve 14.0 0.15 0.0 0.0 1] xs ys
    model::fit_tanh $xs [lreplace $ys 3 3 abc] 1
} -returnCodes error -result {'abc' is not a number}

test slope-known {the slope of a line, in both orders} -body {
    list [model::slope {0 1 2 3} {1 3 5 7}] [model::slope {3 2 1 0} {7 5 3 1}] [model::slope {0 1 2} {5 2 -1}]
} -result {2.0 2.0 -3.0}

# A tanh of VL 50 mV in steps of 10 mV saturates well inside +-500 mV, so
# its ends are Ib and its slope at zero Ib / VL
proc fine_tanh {ib vl sign} {
    set xs {}
    set ys {}
    for {set k -50} {$k <= 50} {incr k} {
        set x [expr {0.01 * $k}]
        lappend xs $x
        lappend ys [expr {$sign * $ib * tanh($x / $vl) + 0.3}]
    }
    return [list $xs $ys]
}

test characterise-known-tanh {Ib from the saturated ends and VL from the slope at zero} -body {
    lassign [fine_tanh 14.0 0.05 1] xs ys
    set fit [model::characterise $xs $ys 1]
    list [format %.3f [dict get $fit ib]] [format %.4f [dict get $fit vl]] [format %.0f [dict get $fit gm0]] \
        [expr {[dict get $fit x_low] < -0.15 && [dict get $fit x_high] > 0.15}]
} -result {14.000 0.0500 280 1}

test characterise-falling {a curve wired the other way round gives the same Ib and VL with sign -1} -body {
    lassign [fine_tanh 4.0 0.05 -1] xs ys
    set fit [model::characterise $xs $ys -1]
    list [format %.3f [dict get $fit ib]] [format %.4f [dict get $fit vl]]
} -result {4.000 0.0500}

test characterise-reversed {a sweep read in falling order fails rather than giving a wrong slope} -body {
    lassign [fine_tanh 14.0 0.05 1] xs ys
    model::characterise [lreverse $xs] [lreverse $ys] 1
} -returnCodes error -result {the sweep does not rise}

test slope-at-zero-known {the slope at zero of a cubic is exact} -body {
    set xs {-0.04 -0.02 0 0.02 0.04}
    set ys [lmap x $xs {expr {3.0 * $x + 50.0 * $x ** 3}}]
    format %.6f [model::slope_at_zero $xs $ys]
} -result 3.000000

test slope-at-zero-uneven {uneven steps about zero fail} -body {
    model::slope_at_zero {-0.05 -0.02 0 0.02 0.04} {0 0 0 0 0}
} -returnCodes error -result {the sweep's steps about zero are not even}

test saturation-missing {a curve that has not saturated inside the sweep fails} -body {
    lassign [tanh_curve 14.0 0.4 0.0 0.0 1] xs ys
    model::characterise $xs $ys 1
} -returnCodes error -result {the curve does not saturate on its low side}

test characterise-garbled {a value that is no number fails} -body {
    lassign [fine_tanh 14.0 0.05 1] xs ys
    model::characterise $xs [lreplace $ys 7 7 nan?] 1
} -returnCodes error -result {'nan?' is not a number}

test segments-split {a nested sweep splits into its runs} -body {
    set lines {" v-sweep i(vtie_out)"}
    foreach outer {1 2} {
        for {set k 0} {$k < 8} {incr k} {
            lappend lines "$k [expr {10 * $outer + $k}]"
        }
    }
    set path [write_case nested.txt [join $lines \n]]
    set runs [model::segments [file dirname $path] nested.txt 2]
    list [llength $runs] [lindex $runs 0 1 end] [lindex $runs 1 1 0] [lindex $runs 1 0 end]
} -result {2 17 20 7}

test segments-garbled {a garbled line of a table fails} -body {
    set path [write_case nested_garbled.txt "0 1\n1 2\n2 x\n"]
    model::segments [file dirname $path] nested_garbled.txt 1
} -returnCodes error -match glob -result {*cannot read '2 x'}

test segments-uneven {a table that does not split into whole runs fails} -body {
    set lines {}
    for {set k 0} {$k < 17} {incr k} {
        lappend lines "$k $k"
    }
    set path [write_case nested_uneven.txt [join $lines \n]]
    model::segments [file dirname $path] nested_uneven.txt 2
} -returnCodes error -match glob -result {*holds 17 rows, not 2 sweeps}

test segments-missing {a missing table fails} -body {
    model::segments [configure -tmpdir] nowhere.txt 1
} -returnCodes error -match glob -result {no table *nowhere.txt}

# White current noise S into vout of a bandpass with Q = 20 gives about
# S^2 / (4 Gm4 C) of output noise power, and a peak gain of Gm1 / Gm4.
test noise-known {input-referred noise of a white current into vout} -body {
    set parameters [dict create ib2 15e-9 vl2 0.15 ib3 15e-9 vl3 0.15 ib4 0.5e-9 vl4 0.15 \
        go2 0 go3 0 go4 0 c1 10e-12 c_load 0 c_trim 0 c2 10e-12]
    set gm1 [expr {1e-9 / 0.15}]
    set gm4 [expr {0.5e-9 / 0.15}]
    set white [list {10 100000} {1e-15 1e-15}]
    set silent [list {10 100000} {1e-40 1e-40}]
    set vn [model::input_noise $parameters $gm1 0 $white $silent 0]
    set expected [expr {sqrt(1e-30 / (4 * $gm4 * 10e-12)) * $gm4 / $gm1}]
    format %.2f [expr {$vn / $expected}]
} -result 1.00

test noise-v1-path {noise into v1 reaches vout through Gm3, not through the vout path} -body {
    set parameters [dict create ib2 15e-9 vl2 0.15 ib3 15e-9 vl3 0.15 ib4 3e-9 vl4 0.15 \
        go2 0 go3 0 go4 0 c1 10e-12 c_load 0 c_trim 0 c2 10e-12]
    set gm1 [expr {3e-9 / 0.15}]
    set white [list {10 100000} {1e-15 1e-15}]
    set silent [list {10 100000} {1e-40 1e-40}]
    set out [model::input_noise $parameters $gm1 0 $white $silent 0]
    set v1 [model::input_noise $parameters $gm1 0 $silent $white 0]
    # With equal C and Gm2 = Gm3 the two paths carry equal power near f0
    list [expr {abs($v1 / $out - 1) < 0.15}] [expr {$v1 > 0 && $out > 0}]
} -result {1 1}

# The model on ideal parameters: Gm2 = Gm3 = 100 nS, 12 pF on vout and
# 10 pF on v1 in bandpass mode give f0 = 1452.9 Hz, Q = 5.477 and a gain of 1
set model_ready [expr {[auto_execok iverilog] ne "" && [auto_execok vvp] ne ""}]
testConstraint icarus $model_ready

proc ideal_run {arguments} {
    set folder [makeDirectory model]
    file copy -force [file join $::here cases model_ideal_parameters.txt] [file join $folder model_parameters.txt]
    if {![file exists [file join $folder model_bench.vvp]]} {
        set files [lmap file $model::sources {file join $spice::root $file}]
        exec iverilog -g2012 -o [file join $folder model_bench.vvp] {*}$files
    }
    return [model::icarus $folder $arguments]
}

test model-ideal-f0 {the model's f0, Q and gain on ideal parameters} -constraints icarus -body {
    set output [ideal_run {+mode=impulse +code=1}]
    list [format %.1f [spice::value $output f0_model_hz]] [format %.2f [spice::value $output q_model]] \
        [format %.2f [spice::value $output gain_model]]
} -result {1452.9 5.48 1.00}

test model-ideal-code {test mode gives a code within 2 counts of the oscillation with 11 pF on vout} -constraints icarus -body {
    set output [ideal_run {+mode=test}]
    set expected [expr {2 * 100e3 * 2 * acos(-1) * sqrt(11e-12 * 10e-12) / 100e-9}]
    expr {abs([spice::value $output code] - $expected) <= 2}
} -result 1

test model-garbled-parameters {a garbled parameter list stops the model} -constraints icarus -body {
    ideal_run {+mode=impulse}
    set folder [file join [configure -tmpdir] model]
    file copy -force [file join $::here cases model_garbled_parameters.txt] [file join $folder model_parameters.txt]
    model::icarus $folder {+mode=impulse}
} -returnCodes error -match glob -result {vvp +mode=impulse: FATAL*cannot read*}
