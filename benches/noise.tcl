#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

proc fail {message} {
    puts stderr "noise bench: $message"
    exit 1
}

# code of a clean calibration run
proc calibrated_code {log} {
    if {![regexp -line {^calibrated = (\S+)\s*$} $log -> calibrated] || ![string is double -strict $calibrated]} {
        error "the calibration run printed no calibrated flag"
    }
    if {$calibrated != 1} {
        error "the calibration ended without cal_done or with cal_fault"
    }
    if {![regexp -line {^code = (\S+)\s*$} $log -> code] || ![string is double -strict $code]} {
        error "the calibration run printed no code"
    }
    if {$code != int($code) || $code < 0 || $code > 15} {
        error "the calibration run printed code $code, which is no 4-bit code"
    }
    return [expr {int($code)}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set; this bench runs under signoff"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)

    # ngspice lowers the case of a path in sim_args, so the logic is linked beside the decks
    file delete [file join $folder cal_ctrl.vvp]
    file link -symbolic [file join $folder cal_ctrl.vvp] [file join $root build logic cal_ctrl.vvp]
    set calibrate [file join $folder calibrate.sp]
    set handle [open $calibrate w]
    puts $handle [string map [list "$root/build/logic/cal_ctrl.vvp" ./cal_ctrl.vvp] \
        [deck "laishape noise: calibration run" $root {shaper gain frontend cal_ctrl channel} {fixture.spice supplies.spice channel_pins.spice noise_calibrate.spice}]]
    close $handle
    cd $folder
    if {[catch {run_ngspice $calibrate} log]} {
        fail $log
    }
    if {[catch {calibrated_code $log} code]} {
        fail $code
    }
    puts "code = $code"

    # the logic inside ngspice allows one analysis a run, so .noise runs in a second deck at the code found
    set bits {}
    foreach bit {0 1 2 3} {
        lappend bits ".param bit$bit=[expr {($code >> $bit) & 1}]"
    }
    set estimate [file join $folder enc.sp]
    set handle [open $estimate w]
    puts $handle [deck "laishape noise: front end at code $code" $root {shaper gain frontend} {fixture.spice supplies.spice noise_frontend.spice} $bits]
    close $handle
    if {[catch {run_ngspice $estimate} log]} {
        fail $log
    }
    foreach name {gain_mv_fc noise_uv enc_e} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            fail "the noise run printed no $name"
        }
        puts "$name = $value"
    }
    puts "ENC is an estimate from .noise at the operating point; the clocked parts are idle in it"
}
