#!/usr/bin/env tclsh
# Worst values of the mismatch rows, from the values.csv that signoff sim writes.
# usage: tclsh benches/mismatch.tcl CONFIG VALUES_CSV SAMPLES

proc read_file {path} {
    if {[catch {open $path} handle]} {
        error "can't read $path"
    }
    set text [read $handle]
    close $handle
    return $text
}

# a finite number written out in digits (Tcl's own test would take nan and inf)
proc is_number {text} {
    return [expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text] && abs($text) < 1e300}]
}

# rows of the configuration that have samples, each as {name unit min max}, in order
proc sample_rows {text} {
    set blocks {}
    set fields {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\[} $line]} {
            if {$fields ne ""} {
                lappend blocks $fields
            }
            set fields [expr {[regexp {^\s*\[\[spec\]\]} $line] ? [dict create unit "" min "" max ""] : ""}]
        } elseif {$fields ne "" && ([regexp {^\s*(\w+)\s*=\s*"([^"]*)"} $line -> key value] ||
                                    [regexp {^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(#.*)?$} $line -> key value])} {
            dict set fields $key $value
        }
    }
    if {$fields ne ""} {
        lappend blocks $fields
    }

    set rows {}
    foreach fields $blocks {
        if {[dict exists $fields samples] && [dict exists $fields name]} {
            foreach key {min max} {
                set limit [dict get $fields $key]
                if {$limit ne "" && ![is_number $limit]} {
                    error "row [dict get $fields name] has $key '$limit', which is no number"
                }
            }
            lappend rows [list [dict get $fields name] [dict get $fields unit] [dict get $fields min] [dict get $fields max]]
        }
    }
    if {[llength $rows] == 0} {
        error "the configuration has no row with samples"
    }
    return $rows
}

# values.csv as a dict of row, then sample number, to value; every row must hold samples 1 to count
proc sample_values {text rows count} {
    set lines [split [string trim $text] "\n"]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        error "values.csv has no header line"
    }
    set names [lmap row $rows {lindex $row 0}]
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split [string trim $line] ,]
        lassign $fields name where value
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

# {smallest sample largest sample} of one row, the first sample winning a tie
proc extremes {samples} {
    set smallest {}
    set largest {}
    foreach sample [lsort -integer [dict keys $samples]] {
        set value [dict get $samples $sample]
        if {$smallest eq "" || $value < [lindex $smallest 0]} {
            set smallest [list $value $sample]
        }
        if {$largest eq "" || $value > [lindex $largest 0]} {
            set largest [list $value $sample]
        }
    }
    return [concat $smallest $largest]
}

# {sample row value} for every value outside its row's limits
proc misses {rows values} {
    set found {}
    foreach row $rows {
        lassign $row name unit min max
        dict for {sample value} [dict get $values $name] {
            if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
                lappend found [list $sample $name $value]
            }
        }
    }
    return [lsort -integer -index 0 $found]
}

proc limits_text {min max} {
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    }
    return "at most $max"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3 || ![string is integer -strict [lindex $argv 2]] || [lindex $argv 2] < 1} {
        puts stderr "usage: tclsh benches/mismatch.tcl CONFIG VALUES_CSV SAMPLES"
        exit 2
    }
    lassign $argv config csv count
    if {[catch {
        set rows [sample_rows [read_file $config]]
        set values [sample_values [read_file $csv] $rows $count]
    } message]} {
        puts stderr "mismatch summary: $message"
        exit 2
    }

    # every sample
    set names [lmap row $rows {lindex $row 0}]
    set layout "%-8s[string repeat { %-20s} [llength $names]]"
    puts [string trimright [format $layout sample {*}$names]]
    for {set sample 1} {$sample <= $count} {incr sample} {
        puts [string trimright [format $layout $sample {*}[lmap name $names {dict get $values $name $sample}]]]
    }
    puts ""

    # worst of each row
    foreach row $rows {
        lassign $row name unit min max
        lassign [extremes [dict get $values $name]] smallest smallest_at largest largest_at
        set unit [expr {$unit eq "" ? "" : " $unit"}]
        puts "$name: smallest $smallest$unit (sample $smallest_at), largest $largest$unit (sample $largest_at),\
            limits [limits_text $min $max]$unit"
    }

    set found [misses $rows $values]
    if {[llength $found] == 0} {
        puts "every one of the $count samples meets every row"
        exit 0
    }
    foreach miss $found {
        lassign $miss sample name value
        puts "miss: sample $sample, $name = $value"
    }
    puts "samples that miss: [lsort -integer -unique [lmap miss $found {lindex $miss 0}]]"
    exit 1
}
