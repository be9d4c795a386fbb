#!/usr/bin/env tclsh
# Stock OpenROAD flow of the correction logic at 40 ns, and its routed figures.
# usage: tclsh scripts/flow.tcl ?CONFIG? ?WORK_DIR?  (needs FLOW_HOME; default flow/config.mk in build/flow)

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh flow.tcl ?CONFIG? ?WORK_DIR?"
    exit 2
}
lassign $argv config work
if {$config eq ""} {
    set config [file join $root flow config.mk]
}
if {$work eq ""} {
    set work [file join $root build flow]
}
set config [file normalize $config]
set work [file normalize $work]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc metric {path key} {
    set metrics [::json::json2dict [read_text $path]]
    if {![dict exists $metrics $key] || ![string is double -strict [dict get $metrics $key]]} {
        fail "no $key in $path"
    }
    return [dict get $metrics $key]
}

if {![file readable $config]} {
    fail "missing $config"
}
if {![info exists env(FLOW_HOME)] || ![file readable [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not point at OpenROAD-flow-scripts"
}
set make [list make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=1]

# fresh run
foreach folder {logs objects reports results} {
    file delete -force [file join $work $folder]
}
file delete -force {*}[glob -nocomplain -directory $work flow.log slack_*.log]
file mkdir $work

# flow
if {[catch {exec {*}$make -C $work >& [file join $work flow.log]}]} {
    puts stderr [join [lrange [split [read_text [file join $work flow.log]] \n] end-40 end] \n]
    fail "a flow step failed, see [file join $work flow.log]"
}

set design [file join ihp-sg13g2 aub_correct base]
set results [file join $work results $design]
set logs [file join $work logs $design]
set reports [file join $work reports $design]
foreach path [list [file join $results 6_final.odb] [file join $results 6_final.spef] \
        [file join $results 6_final.gds] [file join $reports 5_route_drc.rpt]] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}

# routing violations
set violations [metric [file join $logs 5_2_route.json] detailedroute__route__drc_errors]

# A variable as the flow's make sees it, which must hold exactly one file
proc flow_file {variable} {
    global make
    if {[catch {exec {*}$make print-$variable} printed]
            || ![regexp -line "^$variable: (.+)$" $printed -> value]
            || [llength $value] != 1 || ![file readable [lindex $value 0]]} {
        fail "$variable of the flow is not one readable file"
    }
    return [lindex $value 0]
}

# slack at each corner, with that corner's Liberty alone
set env(SLACK_ODB) [file join $results 6_final.odb]
set env(SLACK_SPEF) [file join $results 6_final.spef]
set env(SLACK_SDC) [flow_file SDC_FILE]
set slack {}
foreach corner {slow fast} {
    set env(SLACK_LIBERTY) [flow_file [string toupper $corner]_LIB_FILES]
    set log [file join $work slack_$corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash [file join $root flow slack.tcl] >& $log}]} {
        fail "timing at the $corner corner failed, see $log"
    }
    set text [read_text $log]
    if {![regexp -line {^setup_slack = (-?[0-9.]+)$} $text -> setup]
            || ![regexp -line {^hold_slack = (-?[0-9.]+)$} $text -> hold]} {
        fail "no slack in $log"
    }
    if {$setup > 1e3 || $hold > 1e3} {
        fail "no constrained path at the $corner corner"
    }
    puts "$corner corner: setup slack $setup ns, hold slack $hold ns"
    if {[regexp -line {^electrical violations: .*$} $text line]} {
        puts "$corner corner: $line"
    }
    dict set slack $corner [expr {min($setup, $hold)}]
}

# power at the slow corner
set report [read_text [file join $reports 6_finish.rpt]]
set start [string first "Corner: slow" $report]
if {$start < 0
        || ![regexp -line -start $start {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $report -> watts]
        || ![string is double -strict $watts]} {
    fail "no power at the slow corner in 6_finish.rpt"
}

set finish [file join $logs 6_report.json]
set cells [metric $finish finish__design__instance__count__stdcell]
set area [metric $finish finish__design__instance__area__stdcell]

# CPU seconds of every process this script waited for
set stat [read_text /proc/self/stat]
lassign [lrange [split [string range $stat [string last ")" $stat]+2 end]] 13 14] user system
set cpu [expr {double($user + $system) / [exec getconf CLK_TCK]}]

puts "cells = [format %.0f $cells]"
puts "area_um2 = [format %.0f $area]"
puts "power_slow_uw = [format %.1f [expr {$watts * 1e6}]]"
puts "cpu_s = [format %.0f $cpu]"
puts "drc_violations = [format %.0f $violations]"
puts "slack_slow_ns = [format %.3f [dict get $slack slow]]"
puts "slack_fast_ns = [format %.3f [dict get $slack fast]]"
