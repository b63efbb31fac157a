#!/usr/bin/env tclsh
# usage: tclsh benches/mismatch.tcl VALUES_CSV SAMPLES ROW...

proc read_file {path} {
    if {[catch {open $path} handle]} {
        error "can't read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# a finite number written out in digits, since Tcl's own test takes nan and inf
proc is_number {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) < 1e300}]
}

# values.csv as row, then sample number, to value
proc sample_values {text names count} {
    set lines [split [string trim $text] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "values.csv has no header line"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split [string trim $line] ,] name where value
        if {$name ni $names} {
            continue
        }
        if {![regexp {^\S+ sample (\d+)$} $where -> sample]} {
            error "row $name has a value at '$where', which is no sample"
        }
        if {![is_number $value]} {
            error "row $name, sample $sample: '$value' is no number"
        }
        if {[dict exists $values $name $sample]} {
            error "row $name has sample $sample twice"
        }
        dict set values $name $sample $value
    }

    foreach name $names {
        for {set sample 1} {$sample <= $count} {incr sample} {
            if {![dict exists $values $name $sample]} {
                error "row $name has no value for sample $sample"
            }
        }
        if {[dict size [dict get $values $name]] != $count} {
            error "row $name has [dict size [dict get $values $name]] samples, not $count"
        }
    }
    return $values
}

# one line a sample, one column a row
proc sample_table {values names count} {
    set layout "%-8s[string repeat { %-20s} [llength $names]]"
    set lines [list [string trimright [format $layout sample {*}$names]]]
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend lines [string trimright [format $layout $sample {*}[lmap name $names {dict get $values $name $sample}]]]
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv csv count
    set names [lrange $argv 2 end]
    if {[llength $names] == 0 || ![string is integer -strict $count] || $count < 1} {
        puts stderr "usage: tclsh benches/mismatch.tcl VALUES_CSV SAMPLES ROW..."
        exit 2
    }
    if {[catch {sample_values [read_file $csv] $names $count} values]} {
        puts stderr "mismatch table: $values"
        exit 2
    }
    puts [sample_table $values $names $count]
}
