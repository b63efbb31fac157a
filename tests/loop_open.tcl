#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests table.tcl]
source [file join $root benches loop_open.tcl]

proc circuit {name} {
    return [read_file [file join $::root circuits $name]]
}

# the first line and the line of the given instance in an opened subcircuit
proc lines_of {block instance} {
    set lines [split $block "\n"]
    set found [lsearch -inline -regexp $lines "(?i)^$instance "]
    return [list [lindex $lines 0] [lrange [split $found] 0 3] [lindex $lines end]]
}

run_table {
    {lines_of [opened_gain [circuit gain.spice]] XBUF} {{.subckt gain_opened inp out fb vref vrefbuf buffer_inn vbn vbp vdda vss} {XBUF vrefq buffer_inn vrefbuf} {.ends gain_opened}}
    {lines_of [opened_comparator [circuit comparator.spice]] XS1} {{.subckt comparator_opened inp vlow vstep sample sampleb out vbn vbp vdda vss follower_out ref} {XS1 o2 sample follower_out} {.ends comparator_opened}}
    {opened_gain [case loop_open_no_buffer.spice]} error
    {opened_comparator [case loop_open_no_switch.spice]} error
    {opened_comparator [circuit gain.spice]} error
    {opened_gain [circuit comparator.spice]} error
}
