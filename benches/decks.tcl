proc read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# bench files are read in whole, so their own includes get the benches folder's path
proc deck {title root parents benches {params {}}} {
    set lines [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    foreach parent $parents {
        lappend lines [string map [list {$ROOT} $root] [read_file [file join $root circuits $parent.spice]]]
    }
    lappend lines {*}$params
    foreach bench $benches {
        lappend lines [regsub -all -line {^\.include (\S+)$} [read_file [file join $root benches $bench]] ".include $root/benches/\\1"]
    }
    lappend lines .end
    return [join $lines "\n"]
}

proc run_ngspice {path} {
    if {[catch {exec ngspice -b $path 2>@1} output]} {
        error "ngspice failed on [file tail $path]: [lindex [split $output \n] end]"
    }
    foreach line [split $output "\n"] {
        if {[regexp {^\s*(Error|ERROR)\b|^error:|Timestep too small|simulation\(s\) aborted} $line]} {
            error "ngspice reported '$line' in [file tail $path]"
        }
    }
    return $output
}

# code of a clean calibration run
proc calibrated_code {log} {
    if {![regexp -line {^calibrated = (\S+)\s*$} $log -> calibrated] || ![string is double -strict $calibrated]} {
        error "the calibration run printed no calibrated flag"
    }
    if {$calibrated != 1} {
        error "the calibration ended without cal_done or with cal_fault"
    }
    if {![regexp -line {^code = (\S+)\s*$} $log -> code] || ![string is double -strict $code]} {
        error "the calibration run printed no code"
    }
    if {$code != int($code) || $code < 0 || $code > 15} {
        error "the calibration run printed code $code, which is no 4-bit code"
    }
    return [expr {int($code)}]
}

# the whole channel calibrating itself in the run folder, for the code that a front-end deck then holds
# ngspice lowers the case of a path in sim_args, so the logic is linked beside the decks
proc calibrate_channel {root folder title} {
    file delete [file join $folder cal_ctrl.vvp]
    file link -symbolic [file join $folder cal_ctrl.vvp] [file join $root build logic cal_ctrl.vvp]
    set path [file join $folder calibrate.sp]
    set handle [open $path w]
    puts $handle [string map [list "$root/build/logic/cal_ctrl.vvp" ./cal_ctrl.vvp] \
        [deck $title $root {shaper gain frontend cal_ctrl channel} {fixture.spice supplies.spice channel_pins.spice noise_calibrate.spice}]]
    close $handle
    return [calibrated_code [run_ngspice $path]]
}

# the code's bits as the parameters of a front-end deck
proc code_bits {code} {
    set bits {}
    foreach bit {0 1 2 3} {
        lappend bits ".param bit$bit=[expr {($code >> $bit) & 1}]"
    }
    return $bits
}

# each named figure of a log, printed again, or an error naming the first that is missing or no number
proc pass_figures {log names what} {
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
            error "$what printed no $name"
        }
        puts "$name = $value"
    }
}
