#!/usr/bin/env tclsh

source [file join [file dirname [info script]] decks.tcl]

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}

# the last value printed as "name = number"
proc figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
    if {[llength $values] == 0} {
        error "no $name was printed"
    }
    set value [lindex $values end]
    if {![is_number $value]} {
        error "$name = $value is not a number"
    }
    return [expr {double($value)}]
}

# a finite number, so that nan and inf from a failed measure are refused
proc is_number {value} {
    return [expr {[string is double -strict $value] && [regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]}]
}

# rows of numbers from ngspice's wrdata, each with the count of columns given, # lines skipped
proc read_columns {path columns} {
    set rows {}
    set number 0
    foreach line [split [read_file $path] "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $columns} {
            error "[file tail $path] line $number has [llength $row] columns, not $columns"
        }
        foreach value $row {
            if {![is_number $value]} {
                error "[file tail $path] line $number holds '$value', which is not a number"
            }
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "[file tail $path] holds no data"
    }
    return $rows
}

# complex numbers as {re im}
proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    if {$norm == 0} {
        error "division by a zero response"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc magnitude {a} {
    lassign $a re im
    return [expr {hypot($re, $im)}]
}

# least squares by normal equations, each column scaled to unit norm first
proc least_squares {rows targets} {
    set count [llength [lindex $rows 0]]
    if {[llength $rows] < $count} {
        error "least squares needs at least $count points, got [llength $rows]"
    }
    set scales {}
    for {set j 0} {$j < $count} {incr j} {
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $j] ** 2}]
        }
        if {$sum == 0} {
            error "least squares column $j is zero"
        }
        lappend scales [expr {sqrt($sum)}]
    }
    set matrix {}
    for {set i 0} {$i < $count} {incr i} {
        set line {}
        for {set j 0} {$j < $count} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line [expr {$sum / ([lindex $scales $i] * [lindex $scales $j])}]
        }
        set sum 0.0
        foreach row $rows target $targets {
            set sum [expr {$sum + [lindex $row $i] * $target}]
        }
        lappend line [expr {$sum / [lindex $scales $i]}]
        lappend matrix $line
    }

    # gaussian elimination with partial pivoting
    for {set k 0} {$k < $count} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "least squares system is singular"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $count} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $count} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $count 0.0]
    for {set i [expr {$count - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $count]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return [lmap value $solution scale $scales {expr {$value / $scale}}]
}

# frequencies are fitted as multiples of 1 MHz, so that the columns stay near one another
set reference_omega [expr {2 * acos(-1) * 1e6}]

# rows {f re im} up to fmax, as {x response} with x = w / w_ref
proc band {rows fmax {first 1}} {
    set points {}
    foreach row $rows {
        set f [lindex $row 0]
        if {$f <= 0} {
            error "frequency $f is not positive"
        }
        if {$f <= $fmax} {
            lappend points [list [expr {2 * acos(-1) * $f / $::reference_omega}] [lrange $row $first [expr {$first + 1}]]]
        }
    }
    if {[llength $points] < 4} {
        error "fewer than 4 points below [format %g $fmax] Hz"
    }
    return $points
}

# fit of y: Re y = a0 + a2 x^2 and Im y = a1 x, each point weighted by 1/|y|
proc fit_even_odd {points} {
    set rows {}
    set targets {}
    set odd_rows {}
    set odd_targets {}
    foreach point $points {
        lassign $point x y
        lassign $y re im
        set weight [expr {1.0 / [magnitude $y]}]
        lappend rows [list $weight [expr {$weight * $x * $x}]]
        lappend targets [expr {$weight * $re}]
        lappend odd_rows [list [expr {$weight * $x}]]
        lappend odd_targets [expr {$weight * $im}]
    }
    lassign [least_squares $rows $targets] a0 a2
    lassign [least_squares $odd_rows $odd_targets] a1
    set omega $::reference_omega
    return [list $a0 [expr {$a1 / $omega}] [expr {$a2 / ($omega * $omega)}]]
}

# preamplifier from v(pre) for 1 A into its input: 1/Z = 1/Rf + s Cf + s^2 Cf rise
# Cf is the charge gain's capacitance, loop gain included, and rise the amplifier's own second-order term
proc fit_preamp {rows fmax} {
    set points {}
    foreach point [band $rows $fmax] {
        lassign $point x v
        lappend points [list $x [complex_divide {-1 0} $v]]
    }
    lassign [fit_even_odd $points] conductance capacitance curvature
    if {$conductance <= 0 || $capacitance <= 0 || $curvature >= 0} {
        error "preamplifier fit is no inverting low-pass (1/Rf $conductance, Cf $capacitance, Cf rise [expr {-$curvature}])"
    }
    return [dict create rf [expr {1.0 / $conductance}] cf $capacitance rise [expr {-$curvature / $capacitance}]]
}

# inverting second-order section from H: 1/H = -(1 + s/(Q w0) + s^2/w0^2) / K
proc fit_second_order {rows fmax} {
    set points {}
    foreach point [band $rows $fmax] {
        lassign $point x h
        lappend points [list $x [complex_divide {1 0} $h]]
    }
    lassign [fit_even_odd $points] a0 a1 a2
    if {$a0 >= 0 || $a1 >= 0 || $a2 <= 0} {
        error "second-order fit is not an inverting low-pass (a0 $a0, a1 $a1, a2 $a2)"
    }
    set w0 [expr {sqrt(-$a0 / $a2)}]
    return [dict create gain [expr {-1.0 / $a0}] w0 $w0 q [expr {$a0 / ($a1 * $w0)}]]
}

# gain stage from H: G (1 + s tz) / ((1 + s t1) (1 + s t2)), fitted as H = b0 + b1 s - c1 s H - c2 s^2 H
proc fit_gain {rows fmax} {
    set rows_fit {}
    set targets {}
    foreach point [band $rows $fmax] {
        lassign $point x h
        lassign $h re im
        set weight [expr {1.0 / [magnitude $h]}]
        lappend rows_fit [list $weight 0.0 [expr {$weight * $x * $im}] [expr {$weight * $x * $x * $re}]]
        lappend targets [expr {$weight * $re}]
        lappend rows_fit [list 0.0 [expr {$weight * $x}] [expr {-$weight * $x * $re}] [expr {$weight * $x * $x * $im}]]
        lappend targets [expr {$weight * $im}]
    }
    lassign [least_squares $rows_fit $targets] b0 b1 c1 c2
    set omega $::reference_omega
    set sum [expr {$c1 / $omega}]
    set product [expr {$c2 / ($omega * $omega)}]
    set discriminant [expr {$sum * $sum - 4 * $product}]
    if {$b0 <= 0 || $sum <= 0 || $product <= 0 || $discriminant < 0} {
        error "gain-stage fit has no two real poles (G $b0, t1 + t2 $sum, t1 t2 $product)"
    }
    set pole [expr {($sum + sqrt($discriminant)) / 2}]
    return [dict create dc $b0 zero [expr {$b1 / $b0 / $omega}] pole $pole pole2 [expr {$product / $pole}]]
}

# baseline holder from rows {f amp_re amp_im out_re out_im}: amp / sense = -rate / s, out / amp = 1 / (1 + s filter)
proc fit_blh {rows fmax} {
    set rate_rows {}
    set rate_targets {}
    set filter_rows {}
    set filter_targets {}
    foreach row $rows {
        lassign $row f amp_re amp_im out_re out_im
        if {$f > $fmax} {
            continue
        }
        set omega [expr {2 * acos(-1) * $f}]
        set inverse [complex_divide {1 0} [list $amp_re $amp_im]]
        set weight [expr {1.0 / [magnitude $inverse]}]
        lappend rate_rows [list [expr {$weight * $omega}]]
        lappend rate_targets [expr {$weight * [lindex $inverse 1]}]
        set lag [complex_divide [list $amp_re $amp_im] [list $out_re $out_im]]
        lappend filter_rows [list [expr {$omega / [magnitude $lag]}]]
        lappend filter_targets [expr {[lindex $lag 1] / [magnitude $lag]}]
    }
    if {[llength $rate_rows] < 4} {
        error "fewer than 4 baseline-holder points below [format %g $fmax] Hz"
    }
    lassign [least_squares $rate_rows $rate_targets] slope
    lassign [least_squares $filter_rows $filter_targets] filter
    if {$slope >= 0 || $filter <= 0} {
        error "baseline-holder fit is not an inverting integrator with a low-pass (1/rate $slope, filter $filter)"
    }
    return [dict create rate [expr {-1.0 / $slope}] filter $filter]
}

# model waveform: lines of time (ns), hg and lg (V)
proc read_wave {path} {
    set times {}
    set hg {}
    set lg {}
    set last -1e99
    foreach row [read_columns $path 3] {
        lassign $row time high low
        if {$time <= $last} {
            error "[file tail $path] goes back in time at $time ns"
        }
        set last $time
        lappend times $time
        lappend hg $high
        lappend lg $low
    }
    return [dict create times $times hg $hg lg $lg]
}

# baseline over the 100 ns before start, then the largest excursion above it within window ns
proc pulse {times values start window} {
    set base_sum 0.0
    set base_count 0
    set top -1e99
    set top_at {}
    foreach time $times value $values {
        if {$time >= $start - 100 && $time < $start} {
            set base_sum [expr {$base_sum + $value}]
            incr base_count
        } elseif {$time >= $start && $time <= $start + $window && $value > $top} {
            set top $value
            set top_at $time
        }
    }
    if {$base_count == 0} {
        error "no samples in the 100 ns before $start ns"
    }
    if {$top_at eq ""} {
        error "no samples within $window ns after $start ns"
    }
    set base [expr {$base_sum / $base_count}]
    return [dict create base $base peak [expr {$top - $base}] peak_at $top_at]
}

# the value at a time, linear between samples
proc value_at {times values at} {
    set previous_time {}
    foreach time $times value $values {
        if {$time >= $at} {
            if {$previous_time eq "" || $time == $at} {
                return $value
            }
            return [expr {$previous_value + ($value - $previous_value) * ($at - $previous_time) / ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    error "no sample at $at ns"
}

# offset from the baseline 1 us after the pulse, as a magnitude and a share of the peak
proc recovery_pct {times values start} {
    set shape [pulse $times $values $start 500]
    if {[dict get $shape peak] <= 0} {
        error "no pulse above the baseline after $start ns"
    }
    set later [value_at $times $values [expr {$start + 1000}]]
    return [expr {abs($later - [dict get $shape base]) / [dict get $shape peak] * 100}]
}

proc error_pct {model reference} {
    if {$reference == 0} {
        error "the transistor figure is zero"
    }
    return [expr {abs(double($model) - $reference) / abs($reference) * 100}]
}

proc param_lines {params} {
    set lines {}
    dict for {name value} $params {
        lappend lines [format "%s %.7g" $name $value]
    }
    return $lines
}

# a parameter file as a dict, # lines skipped: one name and one finite number a line, each name once
proc read_params {path} {
    set params [dict create]
    set number 0
    foreach line [split [read_file $path] "\n"] {
        incr number
        if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![is_number [lindex $words 1]]} {
            error "[file tail $path] line $number is not a name and a number"
        }
        lassign $words name value
        if {[dict exists $params $name]} {
            error "[file tail $path] gives $name twice"
        }
        dict set params $name [expr {double($value)}]
    }
    if {[dict size $params] == 0} {
        error "[file tail $path] holds no parameter"
    }
    return $params
}

# largest relative difference in % of a set against a reference set with the same names, and its name
proc params_change {params reference} {
    foreach name [dict keys $reference] {
        if {![dict exists $params $name]} {
            error "$name is in the committed set only"
        }
    }
    set largest {0.0 {}}
    dict for {name value} $params {
        if {![dict exists $reference $name]} {
            error "$name is not in the committed set"
        }
        set old [dict get $reference $name]
        if {$old == 0} {
            set change [expr {$value == 0 ? 0.0 : 1e99}]
        } else {
            set change [expr {abs($value - $old) / abs($old) * 100}]
        }
        if {[lindex $largest 1] eq "" || $change > [lindex $largest 0]} {
            set largest [list $change $name]
        }
    }
    return $largest
}

proc write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

proc code_bits {code} {
    set bits {}
    foreach bit {0 1 2 3} {
        lappend bits "bit$bit=[expr {($code >> $bit) & 1}]"
    }
    return $bits
}

# one ngspice deck in the run folder, its log kept beside it
proc simulate {folder name title parents benches params} {
    set path [file join $folder $name.sp]
    write_lines $path [list [deck $title $::root $parents $benches $params]]
    set log [run_ngspice $path]
    write_lines [file join $folder $name.log] [list $log]
    return $log
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            fail "$name is not set; this bench runs under signoff"
        }
    }
    set root [pwd]
    set folder [file normalize $env(SIGNOFF_DIR)]
    set model [file join $root build model laishape_model.vvp]
    if {![file exists $model]} {
        fail "$model is missing; make model builds it"
    }
    cd $folder
    set params [dict create]
    set coded [dict create]

    if {[catch {
        # preamplifier and calibration injector
        set log [simulate $folder preamp "laishape model: preamplifier and calibration injector" {shaper} model_preamp.spice {}]
        foreach name {preamp_base preamp_low preamp_high} {
            dict set params $name [figure $log $name]
        }
        set inject_cap [figure $log inject_cap]
        set inject_source_cap [figure $log inject_source_cap]
        dict set params calinj_current [expr {[figure $log calinj_charge] / 10e-9}]
        for {set code 0} {$code < 16} {incr code} {
            set fit [fit_preamp [read_columns [file join $folder preamp_$code.txt] 3] 5e6]
            dict set coded preamp_rf_$code [dict get $fit rf]
            dict set coded preamp_cf_$code [dict get $fit cf]
            dict set coded preamp_rise_$code [dict get $fit rise]
        }

        # shaper and gain stage
        set level [format "preamp_base=%.6g" [dict get $params preamp_base]]
        set log [simulate $folder shaper "laishape model: shaper and gain stage" {shaper gain} model_shaper.spice [list ".param $level"]]
        foreach name {lg_base lg_low lg_high hg_base hg_low hg_high} {
            dict set params $name [figure $log $name]
        }
        for {set code 0} {$code < 16} {incr code} {
            set rows [read_columns [file join $folder shaper_$code.txt] 7]
            set shaper_rows {}
            set gain_rows {}
            foreach row $rows {
                lassign $row f pre_re pre_im lg_re lg_im hg_re hg_im
                lappend shaper_rows [list $f {*}[complex_divide [list $lg_re $lg_im] [list $pre_re $pre_im]]]
                lappend gain_rows [list $f {*}[complex_divide [list $hg_re $hg_im] [list $lg_re $lg_im]]]
            }
            set fit [fit_second_order $shaper_rows 5e6]
            dict set coded shaper_gain_$code [dict get $fit gain]
            dict set coded shaper_w0_$code [dict get $fit w0]
            dict set coded shaper_q_$code [dict get $fit q]
            # above 10 MHz the op-amp's own roll-off at ff_hot no longer looks like two real poles
            if {$code == 8} {
                set fit [fit_gain $gain_rows 10e6]
                foreach name {dc zero pole pole2} {
                    dict set params gain_$name [dict get $fit $name]
                }
            }
        }

        # baseline holder in its loop through the shaper and the gain stage
        set level [format ".param preamp_base=%.6g" [dict get $params preamp_base]]
        set log [simulate $folder blh "laishape model: baseline holder" {shaper gain} model_blh.spice [list $level]]
        set fit [fit_blh [read_columns [file join $folder blh.txt] 5] 10e3]
        dict set params blh_rate [dict get $fit rate]
        dict set params blh_fall_limit [figure $log blh_fall_limit]
        dict set params blh_rise_limit [figure $log blh_rise_limit]
        dict set params blh_filter [dict get $fit filter]

        # comparator
        set level [format ".param hg_base=%.6g" [dict get $params hg_base]]
        set log [simulate $folder comparator "laishape model: comparator" {} model_comparator.spice [list $level]]
        foreach name {comp_step_rise comp_step_fall comp_delay_rise comp_delay_fall} {
            dict set params $name [figure $log $name]
        }
    } message]} {
        fail $message
    }

    # parameter file
    set header [list \
        "# laishape real-number model parameters, corner $env(SIGNOFF_CORNER)" \
        "# generated by benches/model.tcl from block simulations at this corner; do not edit"]
    set params_path [file join $folder model.params]
    write_lines $params_path [concat $header [param_lines [dict merge $params $coded]]]

    # against the committed set that the logic bench runs on
    set committed_path [file join $root tests cases model_$env(SIGNOFF_CORNER).params]
    set compared [expr {![catch {params_change [read_params $params_path] [read_params $committed_path]} change]}]

    # the model's own calibration and its pulses
    set wave_path [file join $folder model_wave.txt]
    if {[catch {exec vvp -n $model +params=$params_path +wave=$wave_path +charge=30 +large=300 2>@1} output]} {
        fail "the model run failed: [lindex [split $output \n] end]"
    }
    write_lines [file join $folder model.log] [list $output]
    if {[catch {
        set model_code [figure $output code]
        set model_fault [figure $output cal_fault]
        set small_at [figure $output small_at_ns]
        set large_at [figure $output large_at_ns]
        set wave [read_wave $wave_path]
        set times [dict get $wave times]
        set model_hg [pulse $times [dict get $wave hg] $small_at 500]
        set model_lg [pulse $times [dict get $wave lg] $small_at 500]
        set lg_recovery [recovery_pct $times [dict get $wave lg] $large_at]
    } message]} {
        fail "model run: $message"
    }
    set model_code [expr {int($model_code)}]

    # transistor front end at the model's code, 30 fC reaching the input
    set step [expr {30e-15 / $inject_cap}]
    set bits [concat [code_bits $model_code] [list [format "inject_step=%.6g" $step]]]
    if {[catch {
        set log [simulate $folder frontend "laishape model: transistor front end at code $model_code" \
            {shaper gain frontend} model_frontend.spice [list ".param [join $bits]"]]
        set transistor_hg [figure $log hg_peak_mv]
        set transistor_lg [figure $log lg_peak_mv]
        set source_charge [figure $log charge_fc]
        set transistor_peaking [figure $log peaking_ns]
    } message]} {
        fail $message
    }

    set model_hg_mv [expr {[dict get $model_hg peak] * 1e3}]
    set model_lg_mv [expr {[dict get $model_lg peak] * 1e3}]
    puts "code = $model_code"
    puts "cal_fault = [expr {int($model_fault)}]"
    puts [format "cal_done_us = %.4f" [figure $output cal_done_us]]
    puts [format "inject_cap_ff = %.2f" [expr {$inject_cap * 1e15}]]
    puts [format "inject_source_cap_ff = %.2f" [expr {$inject_source_cap * 1e15}]]
    puts [format "source_charge_fc = %.3f" $source_charge]
    puts [format "hg_peak_mv = %.2f" $model_hg_mv]
    puts [format "transistor_hg_peak_mv = %.2f" $transistor_hg]
    puts [format "lg_peak_mv = %.2f" $model_lg_mv]
    puts [format "transistor_lg_peak_mv = %.2f" $transistor_lg]
    puts [format "peaking_ns = %.2f" [expr {[dict get $model_hg peak_at] - $small_at}]]
    puts [format "transistor_peaking_ns = %.2f" $transistor_peaking]
    puts [format "hg_peak_error_pct = %.3f" [error_pct $model_hg_mv $transistor_hg]]
    puts [format "lg_peak_error_pct = %.3f" [error_pct $model_lg_mv $transistor_lg]]
    puts [format "lg_recovery_pct = %.4f" $lg_recovery]
    if {$compared} {
        puts [format "params_change_pct = %.4g" [lindex $change 0]]
        puts "largest parameter change against the committed set in [lindex $change 1]"
    } else {
        puts "no params_change_pct, because the parameters were not compared with [file tail $committed_path]: $change"
    }
    puts "model figures are from the model run, transistor figures from the front end with the extracted preamplifier"
}
