#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc plots plot.tcl]

set expected {
    plot_data_good.dat 3
    plot_data_garbled.dat error
    plot_data_header.dat error
    plot_data_no_header.dat error
    plot_data_short.dat error
    plot_data_nan.dat error
    plot_data_one_row.dat error
    plot_data_absent.dat error
}
set failures 0
foreach {name wanted} $expected {
    set status [catch {check_data [file join $root tests cases $name] {code peaking_ns}} result]
    set got [expr {$status ? "error" : $result}]
    if {$got ne $wanted} {
        incr failures
        puts "FAIL $name: got $got, wanted $wanted"
    } else {
        puts "pass $name: $result"
    }
}
puts "failures = $failures"
exit [expr {$failures > 0}]
