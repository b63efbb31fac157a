#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# failures and unknown outputs printed by one run of tests/logic_tb.sv
proc logic_figures {output} {
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(FATAL|ERROR|Error|VVP error)\b|^\S+:\d+: (error|sorry)\b} $line]} {
            error "the simulation reported '[string trim $line]'"
        }
        if {[regexp {^\s*(failures|unknown_outputs)\s*=} $line -> name]} {
            if {![regexp {^\s*\S+\s*=\s*(\d+)\s*$} $line -> value]} {
                error "unreadable line '[string trim $line]'"
            }
            if {[dict exists $figures $name]} {
                error "$name is printed twice"
            }
            dict set figures $name [scan $value %d]
        }
    }
    foreach name {failures unknown_outputs} {
        if {![dict exists $figures $name]} {
            error "the simulation printed no $name"
        }
    }
    if {![regexp -line {\$finish called at} $output]} {
        error "the simulation did not reach its end"
    }
    return $figures
}

# figures summed over the runs of every parameter set
proc logic_totals {outputs} {
    set totals [dict create failures 0 unknown_outputs 0]
    foreach {corner output} $outputs {
        if {[catch {logic_figures $output} figures]} {
            error "$corner: $figures"
        }
        dict for {name value} $figures {
            dict incr totals $name $value
        }
    }
    return $totals
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build logic_bench]
    }
    file mkdir $folder

    set sources {rtl/cal_ctrl.sv rtl/laishape_model.sv tests/logic_tb.sv}
    set corners {tt ss_cold ff_hot}
    foreach path $sources {
        if {![file readable [file join $root $path]]} {
            fail "$path is missing"
        }
    }
    foreach corner $corners {
        if {![file readable [file join $root tests cases model_$corner.params]]} {
            fail "tests/cases/model_$corner.params is missing"
        }
    }

    set binary [file join $folder logic_tb.vvp]
    file delete $binary
    if {[catch {exec iverilog -g2012 -Wall -o $binary {*}[lmap path $sources {file join $root $path}] 2>@1} output]} {
        puts stderr $output
        fail "iverilog failed"
    }

    set outputs {}
    foreach corner $corners {
        set params [file join $root tests cases model_$corner.params]
        set status [catch {exec vvp -n $binary +params=$params +corner=$corner 2>@1} output]
        set handle [open [file join $folder $corner.log] w]
        puts $handle $output
        close $handle
        if {$status} {
            puts stderr [join [lrange [split $output "\n"] end-10 end] "\n"]
            fail "vvp failed with the $corner parameters"
        }
        foreach line [split $output "\n"] {
            if {[string match "FAIL *" $line]} {
                puts $line
            }
        }
        lappend outputs $corner $output
    }
    if {[catch {logic_totals $outputs} totals]} {
        fail $totals
    }

    puts "failures = [dict get $totals failures]"
    puts "unknown_outputs = [dict get $totals unknown_outputs]"
}
