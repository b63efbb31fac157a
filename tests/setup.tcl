#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set failures 0

proc expect_refusal {name words pattern args} {
    global failures
    set status [catch {exec {*}$args 2>@1} output]
    if {$status == 0 || ![regexp $pattern $output]} {
        incr failures
        puts "FAIL $name: [expr {$status ? {wrong message} : {it passed}}]: [string trim $output]"
    } else {
        puts "pass $name: $words"
    }
}

expect_refusal "unset PDK_ROOT" "refused" {PDK_ROOT is not set} env -u PDK_ROOT make -s check-kit
expect_refusal "kit nokit" "refused" {no kit nokit under} make -s check-kit PDK=nokit
expect_refusal "corner nocorner" "refused" {there is no corner nocorner; the corners are: tt ss_cold ff_hot} make -s check-corner CORNER=nocorner
expect_refusal "channel at nocorner" "refused before any run" {there is no corner nocorner} make -s channel CORNER=nocorner

if {[catch {exec make -s check-kit check-corner 2>@1} output]} {
    incr failures
    puts "FAIL kit and corner of the project: [string trim $output]"
} else {
    puts "pass kit and corner of the project"
}
puts "failures = $failures"
exit [expr {$failures > 0}]
