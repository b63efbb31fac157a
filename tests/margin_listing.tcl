#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests table.tcl]
source [file join $root benches margin.tcl]

proc preamp {name {least 3}} {
    lassign [listed_margin [read_listing [case $name]] m.xfrontend.xpreamp. $least] margin device count
    return [format "%.1f %s %d" $margin $device $count]
}

proc blocks {name} {
    set lines {}
    dict for {block worst} [block_margins [case $name]] {
        lappend lines "$block [lindex $worst 0] [lindex $worst 1]"
    }
    return [join $lines ", "]
}

run_table {
    {preamp margin_listing_good.txt} {110.0 m.xfrontend.xpreamp.xm3.msky130_fd_pr__nfet_01v8_lvt 3}
    {preamp margin_listing_triode.txt} {-40.0 m.xfrontend.xpreamp.xm3.msky130_fd_pr__nfet_01v8_lvt 3}
    {preamp margin_listing_good.txt 14} error
    {preamp margin_listing_garbled.txt} error
    {preamp margin_listing_no_vdsat.txt} error
    {preamp margin_listing_twice.txt} error
    {preamp margin_listing_absent.txt} error
    {blocks margin_log_good.log} {shaper 119.9 m.xfrontend.xshaper.xamp.xm5.msky130_fd_pr__pfet_01v8, bias 62.022 m.xfrontend.xbias.xmn4.msky130_fd_pr__nfet_01v8}
    {blocks margin_log_no_worst.log} error
    {blocks margin_log_garbled.log} error
    {blocks margin_log_none.log} error
}
