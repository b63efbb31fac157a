#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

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
cd $folder
if {[catch {calibrate_channel $root $folder "laishape supply: calibration run"} code]} {
    fail $code
}
puts "code = $code"

# the pins' steps and sweeps at the calibrated code, the logic idle as it is after calibration
set steps [file join $folder steps.sp]
set handle [open $steps w]
puts $handle [deck "laishape supply: front end at code $code" $root {shaper gain frontend} {fixture.spice supply_frontend.spice} [code_bits $code]]
close $handle
set names {gain_mv_fc}
foreach pin {vdda vddd vss vin_ref} {
    lappend names supply_step_$pin supply_ac_$pin
}
if {[catch {pass_figures [run_ngspice $steps] $names "the front-end run"} message]} {
    fail $message
}
