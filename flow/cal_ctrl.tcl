#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

source [file join [file dirname [info script]] .. benches decks.tcl]

# worst slack of the paths in one report_checks report, on the named corner alone
proc worst_slack {report corner} {
    set worst {}
    set paths 0
    foreach line [split $report "\n"] {
        if {[regexp {^\s*Corner:\s*(\S+)\s*$} $line -> name]} {
            if {$name ne $corner} {
                error "a path of corner $name in the report of corner $corner"
            }
            incr paths
        } elseif {[regexp {slack \((MET|VIOLATED)\)} $line]} {
            if {![regexp {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> slack state]
                || ![string is double -strict $slack]} {
                error "unreadable slack line '[string trim $line]'"
            }
            if {($slack < 0) != ($state eq "VIOLATED")} {
                error "slack $slack is marked $state"
            }
            if {$worst eq {} || $slack < $worst} {
                set worst $slack
            }
        }
    }
    if {$worst eq {}} {
        error "no timed path in the report of corner $corner"
    }
    if {$paths == 0} {
        error "the report of corner $corner names no corner"
    }
    return $worst
}

# violations left by the last detailed-route iteration, checked against its own report
proc drc_violations {log report} {
    set counts [regexp -all -inline -line {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $log]
    if {[llength $counts] == 0} {
        error "the route log has no violation count"
    }
    if {![regexp {\[INFO DRT-0198\] Complete detail routing\.} $log]} {
        error "the route log does not show a completed detailed route"
    }
    set count [lindex $counts end]
    set listed [regexp -all -line {^\s*violation type:} $report]
    if {$listed != $count} {
        error "the DRC report lists $listed violations and the route log $count"
    }
    return $count
}

# the final check_antennas is the last one in the route log
proc antenna_violations {log} {
    set nets [regexp -all -inline -line {\[INFO ANT-0002\] Found (\d+) net violations\.} $log]
    set pins [regexp -all -inline -line {\[INFO ANT-0001\] Found (\d+) pin violations\.} $log]
    if {[llength $nets] == 0 || [llength $pins] == 0} {
        error "the route log has no antenna check"
    }
    set net_count [lindex $nets end]
    set pin_count [lindex $pins end]
    if {($net_count == 0) != ($pin_count == 0)} {
        error "the antenna check found $net_count nets and $pin_count pins in violation"
    }
    return $net_count
}

proc core_area {metrics} {
    if {![regexp {"finish__design__core__area":\s*([-+0-9.eE]+)} $metrics -> area]
        || ![string is double -strict $area] || $area <= 0} {
        error "the final metrics have no core area"
    }
    return $area
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    foreach name {FLOW_HOME PDK_ROOT} {
        if {![info exists env($name)] || ![file isdirectory $env($name)]} {
            fail "$name does not name a folder"
        }
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work [file join [file normalize $env(SIGNOFF_DIR)] orfs]
    } else {
        set work [file join $root build flow]
    }
    file delete -force $work
    file mkdir $work

    # stock flow, two threads
    set start [clock milliseconds]
    set status [catch {
        exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=2 > [file join $work flow.log] 2>@1
    }]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    if {$status} {
        set lines [split [string trim [read_file [file join $work flow.log]]] "\n"]
        puts stderr [join [lrange $lines end-20 end] "\n"]
        fail "the flow stopped, see [file join $work flow.log]"
    }

    # figures from the flow's own reports
    set reports [file join $work reports sky130hd cal_ctrl base]
    set logs [file join $work logs sky130hd cal_ctrl base]
    if {[catch {
        set setup [worst_slack [read_file [file join $reports 6_setup_slow.rpt]] slow]
        set hold [worst_slack [read_file [file join $reports 6_hold_fast.rpt]] fast]
        set route_log [read_file [file join $logs 5_2_route.log]]
        set drc [drc_violations $route_log [read_file [file join $reports 5_route_drc.rpt]]]
        set antenna [antenna_violations $route_log]
        set area [core_area [read_file [file join $logs 6_report.json]]]
    } message]} {
        fail $message
    }

    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "drc_violations = $drc"
    puts "antenna_violations = $antenna"
    puts "core_area_um2 = $area"
    puts "flow_seconds = [format %.0f $seconds]"
}
