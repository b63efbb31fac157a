#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

# the schematic's preamplifier has 14 devices that carry current; an extraction splits them into fingers
set preamp_prefix m.xfrontend.xpreamp.
set preamp_least_devices 14
set carrying_current 1e-6

proc fail {message} {
    puts stderr "margin bench: $message"
    exit 1
}

# a device listing from ngspice's show with altshow set: a "name:" line, then one "parameter value" line each
proc read_listing {text} {
    set devices [dict create]
    set name ""
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp {^(m\.\S+):\s*$} $line -> name]} {
            if {[dict exists $devices $name]} {
                error "device $name is listed twice"
            }
            dict set devices $name [dict create]
            continue
        }
        if {$name eq "" || ![regexp {^\s+(id|vds|vdsat)\s+(\S+)\s*$} $line -> parameter value]} {
            continue
        }
        if {![string is double -strict $value] || ![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
            error "line $number gives $name $parameter = '$value', which is not a number"
        }
        dict set devices $name $parameter $value
    }
    dict for {name values} $devices {
        foreach parameter {id vds vdsat} {
            if {![dict exists $values $parameter]} {
                error "device $name is listed without its $parameter"
            }
        }
    }
    return $devices
}

# smallest vds over vdsat in mV, as magnitudes, among the devices under prefix that carry current
proc listed_margin {devices prefix least} {
    set worst {}
    set count 0
    dict for {name values} $devices {
        if {[string first $prefix $name] != 0 || abs([dict get $values id]) < $::carrying_current} {
            continue
        }
        incr count
        set margin [expr {(abs([dict get $values vds]) - abs([dict get $values vdsat])) * 1e3}]
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $name]
        }
    }
    if {$count < $least} {
        error "the listing holds $count devices under $prefix that carry current, not at least $least"
    }
    return [list {*}$worst $count]
}

# the blocks' figures that the deck printed, as {margin device} each: BLOCK_margin_mv = number, BLOCK worst device NAME
proc block_margins {text} {
    set margins [dict create]
    foreach {whole block value} [regexp -all -inline -line {^(\w+)_margin_mv = (\S*)\s*$} $text] {
        if {![string is double -strict $value]} {
            error "${block}_margin_mv = '$value' is not a number"
        }
        if {![regexp -line "^$block worst device (\\S+)\\s*$" $text -> device]} {
            error "the deck named no worst device for $block"
        }
        dict set margins $block [list $value $device]
    }
    if {[dict size $margins] == 0} {
        error "the deck printed no block margin"
    }
    return $margins
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![info exists env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set; this script runs under signoff after benches/margin.sp"
    }
    if {[catch {
        set log [read_file [file join $env(SIGNOFF_DIR) run.log]]
        set listing [read_file [file join $env(SIGNOFF_DIR) margin_listing.txt]]
        set margins [block_margins $log]
        lassign [listed_margin [read_listing $listing] $preamp_prefix $preamp_least_devices] preamp_margin preamp_worst preamp_count
    } message]} {
        fail $message
    }
    puts [format "preamp_margin_mv = %.1f" $preamp_margin]
    puts "preamp_devices = $preamp_count"
    set worst [list $preamp_margin $preamp_worst]
    foreach block_worst [dict values $margins] {
        if {[lindex $block_worst 0] < [lindex $worst 0]} {
            set worst $block_worst
        }
    }
    puts [format "margin_mv = %.1f" [lindex $worst 0]]
    puts "smallest margin at [lindex $worst 1]"
}
