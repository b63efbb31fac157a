#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests table.tcl]
source [file join $root flow cal_ctrl.tcl]

set expected {
    {worst_slack [case flow_setup_slow.rpt] slow} 0.43
    {worst_slack [case flow_setup_violated.rpt] slow} -0.14
    {worst_slack [case flow_hold_fast.rpt] fast} 0.09
    {worst_slack [case flow_hold_fast.rpt] slow} error
    {worst_slack [case flow_no_paths.rpt] slow} error
    {worst_slack [case flow_slack_garbled.rpt] slow} error
    {worst_slack [case flow_slack_sign.rpt] slow} error
    {worst_slack [case flow_missing.rpt] slow} error
    {drc_violations [case flow_route_clean.log] [case flow_route_clean.rpt]} 0
    {drc_violations [case flow_route_short.log] [case flow_route_short.rpt]} 15
    {drc_violations [case flow_route_clean.log] [case flow_route_short.rpt]} error
    {drc_violations [case flow_route_short.log] [case flow_route_clean.rpt]} error
    {drc_violations [case flow_route_unfinished.log] [case flow_route_clean.rpt]} error
    {drc_violations [case flow_route_no_count.log] [case flow_route_clean.rpt]} error
    {antenna_violations [case flow_route_clean.log]} 0
    {antenna_violations [case flow_route_antenna_repaired.log]} 0
    {antenna_violations [case flow_route_antenna_left.log]} 3
    {antenna_violations [case flow_route_no_antenna.log]} error
    {core_area [case flow_metrics.json]} 6240.99
    {core_area [case flow_metrics_no_area.json]} error
}
run_table $expected
