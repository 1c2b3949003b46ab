# f0_meter through the stock ORFS flow into build/flow, then its figures

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    fail "FLOW_HOME does not name the ORFS flow folder"
}
set work [file join $root build flow]
set config [file join $root flow config.mk]
set sdc [file join $root flow constraint.sdc]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results [file join $work results ihp-sg13g2 f0_meter base]
set reports [file join $work reports ihp-sg13g2 f0_meter base]

# Liberty of each corner
set liberty(slow) sg13g2_stdcell_slow_1p08V_125C.lib
set liberty(fast) sg13g2_stdcell_fast_1p32V_m40C.lib
set liberty(typical) sg13g2_stdcell_typ_1p20V_25C.lib
foreach corner [array names liberty] {
    set liberty($corner) [file join $platform lib $liberty($corner)]
    if {![file exists $liberty($corner)]} {
        fail "no $corner Liberty ($liberty($corner))"
    }
}

# flow
# Start from an empty folder, so that no result of an earlier run is read. The
# flow runs in its work folder because extraction writes a scratch file into
# the current folder.
file delete -force $work
file mkdir $work
cd $work
set start [clock seconds]
set status [catch {
    exec make --file=[file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work finish >& flow.log
} message]
set seconds [expr {[clock seconds] - $start}]
if {$status} {
    catch {puts stderr [exec tail -n 30 flow.log]}
    fail "the ORFS flow failed (build/flow/flow.log)"
}
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $name]]} {
        fail "the flow left no $name"
    }
}

# route violations
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no detailed-route DRC report ($drc_report)"
}
set handle [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $handle]]
close $handle
set route_log [file join $work logs ihp-sg13g2 f0_meter base 5_2_route.log]
if {![file exists $route_log]} {
    fail "no detailed-route log ($route_log)"
}
set handle [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)} [read $handle]]
close $handle
if {[llength $counts] == 0} {
    fail "the detailed-route log gives no count of violations"
}
set logged [lindex $counts end]
if {$logged != $violations} {
    fail "the DRC report lists $violations violations, the route log $logged"
}

# slack and leakage on the routed design
# Each Liberty is loaded alone in its own openroad session, as sign-off reads
# one corner at a time.
proc routed_session {name liberty commands} {
    global results sdc work
    set script [file join $work $name.tcl]
    set handle [open $script w]
    puts $handle "read_db [file join $results 6_final.odb]"
    puts $handle "read_liberty $liberty"
    puts $handle "read_sdc $sdc"
    puts $handle "set_propagated_clock \[all_clocks\]"
    puts $handle "read_spef [file join $results 6_final.spef]"
    puts $handle "set_timing_derate -late 1.05"
    puts $handle "set_timing_derate -early 0.95"
    puts $handle $commands
    close $handle
    if {[catch {exec openroad -no_init -threads 2 -exit $script >& $work/$name.log}]} {
        fail "openroad failed on $name (build/flow/$name.log)"
    }
    set handle [open $work/$name.log]
    set text [read $handle]
    close $handle
    if {[regexp -line {^\[ERROR} $text]} {
        fail "openroad reported an error on $name (build/flow/$name.log)"
    }
    return $text
}

set number {-?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
foreach corner {slow fast} {
    set text [routed_session slack_$corner $liberty($corner) {
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
}]
    if {![regexp -line "^worst slack max ($number)\\s*$" $text -> setup]
        || ![regexp -line "^worst slack min ($number)\\s*$" $text -> hold]} {
        fail "no finite setup and hold slack at $corner (build/flow/slack_$corner.log)"
    }
    set slack($corner) [expr {min($setup, $hold)}]
}

set text [routed_session power_typical $liberty(typical) {
report_power -digits 4
}]
if {![regexp -line "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)" $text -> internal switching leakage total]} {
    fail "no total row in the power report (build/flow/power_typical.log)"
}

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.4f" $slack(slow)]
puts [format "slack_fast_ns = %.4f" $slack(fast)]
puts [format "leakage_nw = %.3f" [expr {$leakage * 1e9}]]
puts "flow_seconds = $seconds"
