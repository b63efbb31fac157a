#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "plot: $message"
    exit 1
}

# wrdata file with exactly these columns and at least two rows of numbers
proc check_data {path columns} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path has the columns '$header', not '$columns'"
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: '$line' has [llength $fields] fields, not [llength $columns]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [regexp -nocase {nan|inf} $field]} {
                error "$path: '$field' is not a number"
            }
        }
        incr count
    }
    if {$count < 2} {
        error "$path holds $count rows of data"
    }
    return $count
}

proc data {path columns} {
    if {[catch {check_data $path $columns} message]} {
        fail $message
    }
    return $path
}

proc terminal {output {height 400} {text noenhanced}} {
    return [list "set terminal pngcairo size 640,$height font 'DejaVu Sans,9' $text" "set output '$output'" \
        "set grid lc rgb '#d8d8d8'" "set key top right"]
}

set corner_colours {tt #1f5fa8 ss_cold #2e8b3a ff_hot #c2402b}

# pulses at each corner
proc plot_pulses {run output} {
    set commands [terminal $output]
    lappend commands "set multiplot layout 1,2" "set xlabel 'time after injection (ns)'" "set xrange \[-20:320\]"
    foreach {output_name column} {HG 2 LG 3} {
        set curves {}
        foreach {corner colour} $::corner_colours {
            set path [data [file join $run pulses_$corner spec pulses $corner pulse.dat] {time_ns hg_mv lg_mv}]
            lappend curves "'$path' using 1:$column every 4 with lines lw 1.5 lc rgb '$colour' title '$corner'"
        }
        lappend commands "set title '$output_name, 30 fC nominal'" "set ylabel 'over baseline (mV)'" "plot [join $curves {, }]"
    }
    lappend commands "unset multiplot"
    return $commands
}

# calibration at tt
proc plot_calibration {run output} {
    set path [data [file join $run pulses_tt spec pulses tt calibration.dat] \
        {time_us hg_trace comp_trace cal_en_trace sample_trace code_trace cal_done_trace}]
    set commands [terminal $output 480]
    lappend commands "stats '$path' using (\$7 > 0.5 ? \$1 : NaN) name 'done' nooutput" \
        "set multiplot" "set xrange \[-0.05:done_min + 0.15\]" "set lmargin at screen 0.12" \
        "set rmargin at screen 0.96" "set key off"

    lappend commands "set tmargin at screen 0.97" "set bmargin at screen 0.70" "set format x ''" \
        "set ylabel 'HG (V)'" "plot '$path' using 1:2 every 2 with lines lc rgb '#1f5fa8'"

    lappend commands "set tmargin at screen 0.68" "set bmargin at screen 0.36" "set yrange \[-0.3:5.9\]" \
        "set ytics ('cal_done' 0.5, 'sample' 2, 'cal_en' 3.5, 'comp' 5)" "set ylabel ''"
    set traces {}
    foreach {column offset colour} {7 0 #c2402b 5 1.5 #6a3d9a 4 3 #2e8b3a 3 4.5 #1f5fa8} {
        lappend traces "'$path' using 1:(\$$column * 0.9 + $offset) every 2 with lines lc rgb '$colour'"
    }
    lappend commands "plot [join $traces {, }]"

    lappend commands "set tmargin at screen 0.34" "set bmargin at screen 0.10" "set format x '%g'" \
        "set yrange \[-1:16\]" "set ytics 0, 4, 16" "set ylabel 'code'" "set xlabel 'time after reset release (us)'" \
        "plot '$path' using 1:6 every 2 with steps lw 1.5 lc rgb '#333333'" "unset multiplot"
    return $commands
}

# linearity and residuals
proc plot_hg_linearity {run output} {
    set path [data [file join $run frontend spec frontend tt hg_linearity.dat] {charge_fc hg_mv fit_mv inl_pct}]
    set commands [terminal $output]
    lappend commands "set xlabel 'charge (fC)'" "set ylabel 'HG amplitude (mV)'" "set y2label 'residual (% of full scale)'" \
        "set xrange \[0:65\]" "set y2range \[-1:1\]" "set y2tics" "set ytics nomirror" "set key top left" \
        "set arrow from graph 0, second 0 to graph 1, second 0 nohead lc rgb '#999999' dt 2" \
        "plot '$path' using 1:3 with lines lc rgb '#999999' title 'fitted line', \
            '' using 1:2 with points pt 7 ps 1 lc rgb '#1f5fa8' title 'HG amplitude', \
            '' using 1:4 axes x1y2 with linespoints pt 5 ps 0.8 lc rgb '#c2402b' title 'residual (right axis)'"
    return $commands
}

# code sweep against the window
proc plot_code_sweep {run output} {
    set path [data [file join $run code_sweep spec code_sweep tt code_sweep.dat] {code peaking_ns}]
    set commands [terminal $output]
    lappend commands "set xlabel 'code'" "set ylabel 'peaking time (ns)'" "set xrange \[-0.5:15.5\]" "set xtics 0, 1, 15" \
        "set key top left" \
        "set object 1 rectangle from graph 0, first 64.4 to graph 1, first 75.6 fc rgb '#e3eef9' fs solid noborder behind" \
        "set arrow 1 from graph 0, first 70 to graph 1, first 70 nohead lc rgb '#1f5fa8' dt 2" \
        "set label 1 '70 ns target, 64.4 to 75.6 ns window' at graph 0.98, first 74.6 right tc rgb '#1f5fa8'" \
        "plot '$path' using 1:2 with linespoints pt 7 ps 1 lc rgb '#333333' title 'front end, code held'"
    return $commands
}

# noise density
proc plot_noise_spectrum {run output} {
    set path [data [file join $run frontend spec frontend tt noise_spectrum.dat] {frequency density_nv}]
    set commands [terminal $output 400 enhanced]
    lappend commands "set logscale xy" "set format x '10^{%L}'" "set xlabel 'frequency (Hz)'" \
        "set ylabel 'HG output noise (nV/sqrt(Hz))'" "set xrange \[1e3:1e9\]" "set key off" \
        "plot '$path' using 1:2 with lines lw 1.5 lc rgb '#1f5fa8'"
    return $commands
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 3 || [info commands plot_[lindex $argv 0]] eq ""} {
        fail "usage: tclsh doc/plots/plot.tcl pulses|calibration|hg_linearity|code_sweep|noise_spectrum RUN_FOLDER OUTPUT.png"
    }
    lassign $argv figure run output
    set commands [plot_$figure $run $output]
    file delete $output
    if {[catch {exec gnuplot << [join $commands "\n"] 2>@1} message]} {
        fail "gnuplot failed on $figure: $message"
    }
    if {$message ne ""} {
        puts $message
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}
