#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

proc fail {message} {
    puts stderr "loop bench: $message"
    exit 1
}

# one subcircuit, from its .subckt line to its .ends line
proc subckt_text {text name} {
    if {![regexp -nocase "(?w)^\\.subckt $name\\s.*?^\\.ends\[^\\n\]*" $text block]} {
        error "there is no subcircuit $name"
    }
    return $block
}

# each pattern must match exactly once
proc replace_once {text pattern replacement what} {
    set count [regsub -nocase -line -all $pattern $text $replacement text]
    if {$count != 1} {
        error "$what: $count matches, not one"
    }
    return $text
}

# the gain stage as gain_opened, with the vref buffer's inverting input on a port of its own after vrefbuf
proc opened_gain {text} {
    set block [subckt_text $text gain]
    set block [replace_once $block {^\.subckt gain (inp out fb vref vrefbuf) } {.subckt gain_opened \1 buffer_inn } "gain ports"]
    set block [replace_once $block {^(XBUF \S+) vrefbuf vrefbuf } {\1 buffer_inn vrefbuf } "buffer in unity gain"]
    return [replace_once $block {^\.ends\M.*$} {.ends gain_opened} "end of gain"]
}

# the comparator as comparator_opened, its top switch on a port follower_out and the sampled node on a port ref
proc opened_comparator {text} {
    set block [subckt_text $text comparator]
    set block [replace_once $block {^\.subckt comparator (.*\S)\s*$} {.subckt comparator_opened \1 follower_out ref} "comparator ports"]
    set block [replace_once $block {^(XS1 o2 \S+) ref } {\1 follower_out } "top switch onto ref"]
    return [replace_once $block {^\.ends\M.*$} {.ends comparator_opened} "end of comparator"]
}

set loops {
    buffer {"laishape vref buffer loop: tian probe between the buffer output and its inverting input, at codes 1, 6 and 14"
        buffer_loop.spice}
    follower {"laishape comparator follower loop: tian probe between the top switch and the sampled node"
        follower_loop.spice}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set loop [lindex $argv 0]
    if {[llength $argv] != 1 || ![dict exists $loops $loop]} {
        fail "name one loop: [join [dict keys $loops] {, }]"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set; this bench runs under signoff"
        }
    }
    set root [pwd]
    set folder [file normalize $env(SIGNOFF_DIR)]
    lassign [dict get $loops $loop] title body
    if {[catch {
        if {$loop eq "buffer"} {
            set opened [opened_gain [read_file [file join $root circuits gain.spice]]]
        } else {
            set opened [opened_comparator [read_file $env(SIGNOFF_NETLIST)]]
        }
        set path [file join $folder ${loop}_loop.sp]
        set handle [open $path w]
        puts $handle [deck $title $root {shaper gain} [list $body] [list $opened]]
        close $handle
        cd $folder
        set log [run_ngspice $path]
    } message]} {
        fail $message
    }
    set handle [open [file join $folder ${loop}_loop.log] w]
    puts $handle $log
    close $handle

    # the loop figures as the deck printed them
    set printed 0
    foreach {line name value} [regexp -all -inline -line {^((?:pm|fc)_\w+) = (\S*)\s*$} $log] {
        if {![string is double -strict $value]} {
            fail "$name = '$value' is not a number"
        }
        puts "$name = $value"
        incr printed
    }
    if {![regexp -line {^pm_deg = } $log]} {
        fail "the deck printed no pm_deg"
    }
}
