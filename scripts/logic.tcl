# Icarus benches of f0_meter (the reset test and the bench around the model) and of agc_ctrl

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build logic]
}
file mkdir $work
cd $root

set meter rtl/f0_meter.sv
set controller rtl/agc_ctrl.sv
set model [lsort [glob -nocomplain model/*.sv]]
if {[llength $model] == 0} {
    fail "model/ holds no model (shrellow_model)"
}

# Compile and run one bench, and return what it printed.
proc run_bench {name top sources} {
    global work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources >& [file join $work $name.compile.log]}]} {
        catch {puts stderr [exec cat [file join $work $name.compile.log]]}
        fail "$name does not compile"
    }
    set log [file join $work $name.log]
    if {[catch {exec vvp -n $image >& $log}]} {
        catch {puts stderr [exec tail -n 20 $log]}
        fail "$name stopped with an error ($log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {text name log} {
    if {![regexp -line "^$name = (\\d+)\\s*$" $text -> value]} {
        fail "$name missing from $log"
    }
    return $value
}

# reset test
set text [run_bench reset f0_meter_reset_tb [list benches/f0_meter_reset_tb.sv $meter]]
set reset_unknowns [figure $text reset_unknowns reset.log]
if {[figure $text reset_cycles reset.log] == 0} {
    fail "the reset test checked no cycle"
}

# bench around the model
set text [run_bench bench f0_meter_tb [concat [list benches/f0_meter_tb.sv] $model [list $meter]]]
set failures [figure $text failures bench.log]
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
set listed [regexp -all -line {^FAIL } $text]
if {$listed != $failures} {
    fail "the bench counts $failures failures but lists $listed"
}

# agc_ctrl's own bench
set text [run_bench agc agc_ctrl_tb [list benches/agc_ctrl_tb.sv $controller]]
set agc_failures [figure $text failures agc.log]
set agc_checks [figure $text checks agc.log]
set agc_reset_unknowns [figure $text reset_unknowns agc.log]
if {$agc_checks == 0} {
    fail "the agc_ctrl bench made no check"
}
if {[figure $text reset_ticks agc.log] == 0} {
    fail "the agc_ctrl bench checked no tick after reset"
}
foreach line [split $text \n] {
    if {[string match "FAIL *" $line]} {
        puts $line
    }
}
set listed [regexp -all -line {^FAIL } $text]
if {$listed != $agc_failures} {
    fail "the agc_ctrl bench counts $agc_failures failures but lists $listed"
}

puts "failures = $failures"
puts "reset_unknowns = $reset_unknowns"
puts "agc_failures = $agc_failures"
puts "agc_checks = $agc_checks"
puts "agc_reset_unknowns = $agc_reset_unknowns"
