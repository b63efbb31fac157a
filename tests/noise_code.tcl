#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches noise.tcl]

set expected {
    noise_code_5.log 5
    noise_code_0.log 0
    noise_code_fault.log error
    noise_code_missing.log error
    noise_code_garbled.log error
    noise_code_range.log error
    noise_code_no_flag.log error
}
set failures 0
foreach {name wanted} $expected {
    set status [catch {calibrated_code [read_file [file join $root tests cases $name]]} result]
    set got [expr {$status ? "error" : $result}]
    if {$got ne $wanted} {
        incr failures
        puts "FAIL $name: got $got, wanted $wanted"
    } else {
        puts "pass $name"
    }
}
puts "failures = $failures"
exit [expr {$failures > 0}]
