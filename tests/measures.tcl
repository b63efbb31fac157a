#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests]
file mkdir $scratch
if {![info exists env(PDK_ROOT)]} {
    puts "PDK_ROOT is not set"
    exit 2
}

proc run_deck {deck cases} {
    set here [pwd]
    cd $cases
    set status [catch {exec ngspice -b $deck 2>@1} output]
    cd $here
    return $output
}

set failures 0
set count 0
# decks held to their expect lines, a kit line loading that section of the models first
foreach path [lsort [glob -directory $cases *.sp]] {
    set name [file rootname [file tail $path]]
    set text [read [set handle [open $path]]][close $handle]
    set expects [regexp -all -inline -line {^\* expect: (.*)$} $text]
    if {[llength $expects] == 0} {
        continue
    }
    incr count
    set deck $path
    if {[regexp -line {^\* kit: (\w+)$} $text -> section]} {
        set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
        set lines [split $text "\n"]
        set deck [file join $scratch $name.sp]
        set handle [open $deck w]
        puts $handle [join [linsert $lines 1 ".lib $lib $section"] "\n"]
        close $handle
    }
    set output [run_deck $deck $cases]
    set failed_here {}
    foreach {whole expect} $expects {
        if {[string trim $expect] eq "error"} {
            if {![regexp -line {^Error} $output]} {
                lappend failed_here "ran without an error"
            }
            continue
        }
        lassign $expect quantity wanted tolerance
        if {![regexp -line "^$quantity = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
            lappend failed_here "printed no $quantity"
        } elseif {abs($value - $wanted) > $tolerance} {
            lappend failed_here "$quantity = $value, not $wanted within $tolerance"
        }
    }
    if {[llength $failed_here] == 0 && ![regexp {expect: error} $text] && [regexp -line {^Error} $output]} {
        lappend failed_here "ngspice printed an error"
    }
    if {[llength $failed_here]} {
        incr failures
        puts "FAIL $name: [join $failed_here {; }]"
    } else {
        puts "pass $name"
    }
}
if {$count == 0} {
    puts "no test case found in $cases"
    exit 2
}

# mismatch table from known values.csv files of three samples
source [file join $root benches mismatch.tcl]
set names {peaking_mismatch hg_gain_mismatch cal_fault_mismatch}
set table_cases {
    mismatch_ascending.csv {{66.5 68.25 70.75} {9.5 10.25 10.75}}
    mismatch_descending.csv {{70.75 68.25 66.5} {10.75 10.25 9.5}}
    mismatch_misses.csv {{68.25 63.5 76.0} {10.25 10.25 11.5}}
    mismatch_missing.csv error
    mismatch_garbled.csv error
    mismatch_nan.csv error
    mismatch_no_header.csv error
    mismatch_absent.csv error
}
foreach {name wanted} $table_cases {
    set status [catch {
        set values [sample_values [read_file [file join $cases $name]] $names 3]
        set table [split [sample_table $values $names 3] "\n"]
        list [lmap line [lrange $table 1 end] {lindex $line 1}] [lmap line [lrange $table 1 end] {lindex $line 2}]
    } result]
    set got [expr {$status ? "error" : $result}]
    incr count
    if {$got ne $wanted} {
        incr failures
        puts "FAIL [file rootname $name]: got $got, wanted $wanted"
    } else {
        puts "pass [file rootname $name]"
    }
}
# injection capacitance and figures as the channel script reads them from known logs
# the script runs in its own interpreter, because its helpers share names with the mismatch table's
set channel [interp create]
$channel eval [list source [file join $root benches channel.tcl]]
set script_cases {
    {inject_cap inject_cap_good.log} 1.9602e-13
    {inject_cap inject_cap_nan.log} error
    {inject_cap inject_cap_missing.log} error
    {inject_cap inject_cap_range.log} error
    {inject_cap inject_cap_garbled.log} error
    {figures channel_good.log} {cal_done_us 2.2488 code 5 peaking_ns 68.378 hg_gain_mv_fc 10.2}
    {figures channel_empty_figure.log} error
    {figures channel_no_figures.log} error
}
foreach {call wanted} $script_cases {
    lassign $call command name
    set status [catch {$channel eval [list $command [$channel eval [list read_file [file join $cases $name]]]]} result]
    if {!$status && [string is double -strict $result]} {
        set result [format %.5g $result]
    }
    set got [expr {$status ? "error" : $result}]
    incr count
    if {$got ne $wanted} {
        incr failures
        puts "FAIL $command [file rootname $name]: got $got, wanted $wanted"
    } else {
        puts "pass $command [file rootname $name]"
    }
}
interp delete $channel

puts "failures = $failures"
exit [expr {$failures > 0}]
