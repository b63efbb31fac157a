source [file join [file dirname [info script]] .. benches decks.tcl]

set case_folder [file normalize [file join [file dirname [info script]] cases]]

proc case {name} {
    return [read_file [file join $::case_folder $name]]
}

# each command of the table against its wanted result, or "error" where it must fail
proc run_table {expected} {
    set failures 0
    foreach {command wanted} $expected {
        set status [uplevel 1 [list catch $command result]]
        upvar 1 result result
        set got [expr {$status ? "error" : $result}]
        if {$got ne $wanted} {
            incr failures
            puts "FAIL $command: got $got, wanted $wanted"
        } else {
            puts "pass $command"
        }
    }
    puts "failures = $failures"
    exit [expr {$failures > 0}]
}
