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
