#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]
source [file join [file dirname [info script]] noise.tcl]

proc fail {message} {
    puts stderr "supply bench: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; this bench runs under signoff"
    }
}
set root [pwd]
set folder $env(SIGNOFF_DIR)

# calibration, with the logic linked beside the decks because ngspice lowers the case of a path in sim_args
file delete [file join $folder cal_ctrl.vvp]
file link -symbolic [file join $folder cal_ctrl.vvp] [file join $root build logic cal_ctrl.vvp]
set calibrate [file join $folder calibrate.sp]
set handle [open $calibrate w]
puts $handle [string map [list "$root/build/logic/cal_ctrl.vvp" ./cal_ctrl.vvp] \
    [deck "laishape supply: calibration run" $root {shaper gain frontend cal_ctrl channel} {fixture.spice supplies.spice channel_pins.spice noise_calibrate.spice}]]
close $handle
cd $folder
if {[catch {run_ngspice $calibrate} log]} {
    fail $log
}
if {[catch {calibrated_code $log} code]} {
    fail $code
}
puts "code = $code"

# the pins' transfers and steps at the calibrated code, the logic idle as it is after calibration
set bits {}
foreach bit {0 1 2 3} {
    lappend bits ".param bit$bit=[expr {($code >> $bit) & 1}]"
}
set steps [file join $folder steps.sp]
set handle [open $steps w]
puts $handle [deck "laishape supply: front end at code $code" $root {shaper gain frontend} {fixture.spice supply_frontend.spice} $bits]
close $handle
if {[catch {run_ngspice $steps} log]} {
    fail $log
}
set names {gain_mv_fc}
foreach pin {vdda vddd vss vin_ref} {
    lappend names supply_step_$pin supply_ac_$pin
}
foreach name $names {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "the front-end run printed no $name"
    }
    puts "$name = $value"
}
