#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

proc fail {message} {
    puts stderr "channel bench: $message"
    exit 1
}

# a finite number, so that nan and inf from a failed measure are refused
proc is_number {value} {
    return [expr {[string is double -strict $value] && [regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]}]
}

# every "name = value" line of a log, in order, each value a finite number
proc figures {log} {
    set found {}
    # echo prints one space each side of the sign, meas pads its names and prints two after it
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S.*?|)\s*$} $log] {
        if {![is_number $value]} {
            error "$name = $value is not a number"
        }
        lappend found $name $value
    }
    if {[llength $found] == 0} {
        error "the run printed no figures"
    }
    return $found
}

# injection capacitance in farads from the front-end run's inject_cap_ff
proc inject_cap {log} {
    set values [dict create {*}[figures $log]]
    if {![dict exists $values inject_cap_ff]} {
        error "the front-end run printed no inject_cap_ff"
    }
    set cap [expr {[dict get $values inject_cap_ff] * 1e-15}]
    if {$cap < 50e-15 || $cap > 1e-12} {
        error "an injection capacitance of [format %.4g [expr {$cap * 1e15}]] fF is outside 50 fF to 1 pF"
    }
    return $cap
}

# a bench's own deck with the run's header and cells: parents are read in whole and the benches' includes
# get the benches folder's path, as the decks of the other scripts are built
proc bench_deck {root path params} {
    set lines [split [string trimright [read_file $path] "\n"] "\n"]
    set deck [list [lindex $lines 0] ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" {*}$params]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include \.\./circuits/(\S+)$} $line -> name]} {
            lappend deck [string map [list {$ROOT} $root] [read_file [file join $root circuits $name]]]
        } elseif {[regexp {^\.include (\S+)$} $line -> name]} {
            lappend deck ".include [file join $root benches $name]"
        } elseif {[string tolower $line] ne ".end"} {
            lappend deck $line
        }
    }
    lappend deck .end
    return [join $deck "\n"]
}

proc write_deck {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            fail "$name is not set; this bench runs under signoff"
        }
    }
    if {[llength $argv] != 1} {
        fail "give the bench's deck in benches/, for example channel.sp"
    }
    set root [pwd]
    set bench [file join $root benches [lindex $argv 0]]
    if {![file readable $bench]} {
        fail "cannot read $bench"
    }
    set folder [file normalize $env(SIGNOFF_DIR)]

    # ngspice lowers the case of a path in sim_args, so the logic is linked beside the decks
    file delete [file join $folder cal_ctrl.vvp]
    file link -symbolic [file join $folder cal_ctrl.vvp] [file join $root build logic cal_ctrl.vvp]

    # injection capacitor, from the front end alone
    set front [file join $folder inject_cap.sp]
    write_deck $front [deck "laishape: injection capacitor at the input" $root {shaper gain frontend} \
        {fixture.spice supplies.spice inject_cap.spice}]
    cd $folder
    if {[catch {run_ngspice $front} log]} {
        fail $log
    }
    write_deck [file join $folder inject_cap.log] $log
    if {[catch {inject_cap $log} cap]} {
        fail "front-end run: $cap"
    }

    # the bench itself, its charges set through that capacitor
    set run [file join $folder [file rootname [file tail $bench]].sp]
    write_deck $run [string map [list "$root/build/logic/cal_ctrl.vvp" ./cal_ctrl.vvp] \
        [bench_deck $root $bench [list [format ".param inject_cap=%.6g" $cap]]]]
    if {[catch {run_ngspice $run} log]} {
        fail $log
    }
    write_deck [file join $folder [file rootname [file tail $bench]].log] $log
    if {[catch {figures $log} values]} {
        fail $values
    }
    puts [format "inject_cap_ff = %.3f" [expr {$cap * 1e15}]]
    foreach {name value} $values {
        puts "$name = $value"
    }
}
