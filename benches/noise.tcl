#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

# the channel calibrates itself once; the front end then runs at the code found, first for the ENC estimate and
# then for the supply pins' steps and sweeps, so the two share the calibration run

proc fail {message} {
    puts stderr "noise bench: $message"
    exit 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set; this bench runs under signoff"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    cd $folder
    if {[catch {calibrate_channel $root $folder "laishape noise: calibration run"} code]} {
        fail $code
    }
    puts "code = $code"

    # the logic inside ngspice allows one analysis a run, so .noise runs in a second deck at the code found
    set estimate [file join $folder enc.sp]
    set handle [open $estimate w]
    puts $handle [deck "laishape noise: front end at code $code" $root {shaper gain frontend} {fixture.spice supplies.spice noise_frontend.spice} [code_bits $code]]
    close $handle
    if {[catch {pass_figures [run_ngspice $estimate] {gain_mv_fc noise_uv enc_e} "the noise run"} message]} {
        fail $message
    }
    puts "ENC is an estimate from .noise at the operating point; the clocked parts are idle in it"

    # the supply pins' steps and sweeps at the same code, the logic idle as it is after calibration
    set steps [file join $folder steps.sp]
    set handle [open $steps w]
    puts $handle [deck "laishape supply: front end at code $code" $root {shaper gain frontend} {fixture.spice supply_frontend.spice} [code_bits $code]]
    close $handle
    set names {supply_gain_mv_fc}
    foreach pin {vdda vddd vss vin_ref} {
        lappend names supply_step_$pin supply_ac_$pin
    }
    if {[catch {pass_figures [run_ngspice $steps] $names "the supply run"} message]} {
        fail $message
    }
}
