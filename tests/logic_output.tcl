#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests table.tcl]
source [file join $root benches logic.tcl]

set expected {
    {logic_figures [case logic_clean.log]} {failures 0 unknown_outputs 0}
    {logic_figures [case logic_failures.log]} {failures 3 unknown_outputs 0}
    {logic_figures [case logic_unknown.log]} {failures 3 unknown_outputs 3}
    {logic_figures [case logic_no_unknown.log]} error
    {logic_figures [case logic_garbled.log]} error
    {logic_figures [case logic_twice.log]} error
    {logic_figures [case logic_unfinished.log]} error
    {logic_figures [case logic_fatal.log]} error
    {logic_figures [case logic_missing.log]} error
    {logic_totals [list tt [case logic_unknown.log] ss_cold [case logic_clean.log] ff_hot [case logic_failures.log]]} {failures 6 unknown_outputs 3}
    {logic_totals [list tt [case logic_clean.log] ss_cold [case logic_garbled.log]]} error
}
run_table $expected
