#!/usr/bin/env tclsh

# deck builder and log checks of the noise bench
set root [pwd]
source [file join $root benches noise.tcl]

proc fail {message} {
    puts stderr "frontend bench: $message"
    exit 1
}

if {$argc != 1} {
    fail "usage: tclsh doc/plots/frontend.tcl CALIBRATION_LOG"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)]} {
        fail "$name is not set; this bench runs under signoff"
    }
}

# code of the calibration run
set source_log [lindex $argv 0]
if {![file readable $source_log]} {
    fail "no calibration log at $source_log; make plots runs the pulses first"
}
if {[catch {calibrated_code [read_file $source_log]} code]} {
    fail "$source_log: $code"
}
puts "code = $code"

# front end held at that code
set bits {}
foreach bit {0 1 2 3} {
    lappend bits ".param bit$bit=[expr {($code >> $bit) & 1}]"
}
set path [file join $env(SIGNOFF_DIR) frontend.sp]
set handle [open $path w]
puts $handle [deck "laishape plots: front end at code $code" $root {shaper gain frontend} \
    {fixture.spice supplies.spice ../doc/plots/frontend.spice} $bits]
close $handle
cd $env(SIGNOFF_DIR)
if {[catch {run_ngspice $path} log]} {
    fail $log
}
foreach name {hg_inl_pct noise_uv} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        fail "the front-end run printed no $name"
    }
    puts "$name = $value"
}
foreach data {hg_linearity.dat noise_spectrum.dat} {
    if {![file exists $data]} {
        fail "the front-end run wrote no $data"
    }
}
