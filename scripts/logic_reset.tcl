#!/usr/bin/env tclsh
# Icarus reset test of the correction logic; prints x_outputs.
# usage: tclsh scripts/logic_reset.tcl ?RTL_FILE?  (builds in $SIGNOFF_DIR or build/logic_reset)

set root [file normalize [file join [file dirname [info script]] ..]]
set bench [file join $root benches logic_reset_tb.sv]

if {[llength $argv] > 1} {
    puts stderr "usage: tclsh logic_reset.tcl ?RTL_FILE?"
    exit 2
}
set rtl [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root rtl aub_correct.sv]}]]
foreach source [list $bench $rtl] {
    if {![file readable $source]} {
        puts stderr "logic_reset: cannot read $source"
        exit 1
    }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic_reset]
}
file mkdir $work
set image [file join $work logic_reset.vvp]
file delete -force $image

# compile
# Icarus warns "sorry: constant selects in always_* processes" on the overlap-add loop.
# That only widens the loop's sensitivity, so its messages go to the log alone.
if {[catch {exec iverilog -g2012 -Wall -o $image $bench $rtl 2>@1} log]} {
    puts stderr $log
    puts stderr "logic_reset: iverilog failed"
    exit 1
}
set handle [open [file join $work iverilog.log] w]
puts $handle $log
close $handle

# run
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts stderr $output
    puts stderr "logic_reset: vvp failed"
    exit 1
}
set handle [open [file join $work vvp.log] w]
puts $handle $output
close $handle

if {![regexp -line {^checked ([0-9]+) edges$} $output -> edges] || $edges == 0
        || ![regexp -line {^x_outputs = ([0-9]+)$} $output -> count]} {
    puts stderr $output
    puts stderr "logic_reset: the testbench did not finish its check"
    exit 1
}
foreach line [split $output \n] {
    if {[string match "unknown output*" $line]} {
        puts $line
    }
}
puts "x_outputs = $count"
