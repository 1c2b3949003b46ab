# agc mode's power: the agc bench's supply power plus agc_ctrl's logic
#
# The controller is co-simulated, so the transistor run draws nothing for it.
# Its power comes from Yosys's mapping onto the kit's cells and OpenSTA's
# report on the typical Liberty (1.2 V, 25 C), with tick at 2 kHz as in the
# bench and an activity of 0.5 on every other input, above what a run does
# (hi, lo and done change at most once a tick). The same Liberty serves every
# corner, so the figure is meant for tt, the only corner of its row. The
# routed report replaces this estimate once agc_ctrl has been through the flow.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set liberty [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]

proc fail {message} {
    puts stderr "agc_power: $message"
    exit 1
}

# supply power of the transistor run
if {[catch {open [file join $folder run.log] r} channel]} {
    fail "the agc bench's run.log cannot be read"
}
set log [read $channel]
close $channel
foreach name {p_soft_nw p_loud_nw} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log - value] || ![string is double -strict $value]} {
        fail "run.log has no $name"
    }
    set analog($name) $value
}

# mapping
if {![file exists $liberty]} {
    fail "no typical Liberty at $liberty"
}
set netlist [file join $folder agc_ctrl_mapped.v]
set script "read_slang [file join $root rtl agc_ctrl.sv]; synth -top agc_ctrl; dfflibmap -liberty $liberty; abc -liberty $liberty; opt_clean; write_verilog -noattr $netlist"
if {[catch {exec yosys -q -l [file join $folder agc_yosys.log] -p $script} message]} {
    fail "Yosys failed: $message"
}

# power report
set sta_script [file join $folder agc_power_sta.tcl]
set channel [open $sta_script w]
puts $channel "read_liberty $liberty
read_verilog $netlist
link_design agc_ctrl
create_clock -name tick -period 500000 \[get_ports tick\]
set_power_activity -input -activity 0.5 -duty 0.5
report_power -digits 4"
close $channel
if {[catch {exec sta -no_init -exit $sta_script} report]} {
    fail "OpenSTA failed: $report"
}
if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report - total] || ![string is double -strict $total]} {
    fail "OpenSTA's report has no total power"
}

set logic_nw [expr {$total * 1e9}]
puts [format "logic_nw = %.4f" $logic_nw]
puts [format "p_agc_soft_nw = %.4f" [expr {$analog(p_soft_nw) + $logic_nw}]]
puts [format "p_agc_loud_nw = %.4f" [expr {$analog(p_loud_nw) + $logic_nw}]]
