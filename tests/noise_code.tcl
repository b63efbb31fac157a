#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests table.tcl]
source [file join $root benches noise.tcl]

run_table {
    {calibrated_code [case noise_code_5.log]} 5
    {calibrated_code [case noise_code_0.log]} 0
    {calibrated_code [case noise_code_fault.log]} error
    {calibrated_code [case noise_code_missing.log]} error
    {calibrated_code [case noise_code_garbled.log]} error
    {calibrated_code [case noise_code_range.log]} error
    {calibrated_code [case noise_code_no_flag.log]} error
}
