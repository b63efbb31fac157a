#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests table.tcl]
source [file join $root doc plots plot.tcl]

proc sweep_rows {name} {
    return [check_data [file join $::case_folder $name] {code peaking_ns}]
}

run_table {
    {sweep_rows plot_data_good.dat} 3
    {sweep_rows plot_data_garbled.dat} error
    {sweep_rows plot_data_header.dat} error
    {sweep_rows plot_data_no_header.dat} error
    {sweep_rows plot_data_short.dat} error
    {sweep_rows plot_data_nan.dat} error
    {sweep_rows plot_data_one_row.dat} error
    {sweep_rows plot_data_absent.dat} error
}
