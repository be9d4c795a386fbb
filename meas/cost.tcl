# Simulation cost of a run from its ngspice log: CPU seconds, Newton iterations, time points
# usage: tclsh cost.tcl LOG
#   LOG  the run's output, holding one rusage block (traniter tranpoints rejected time)
#        for each transient analysis; the figures add the blocks up

source [file join [file dirname [info script]] common.tcl]

proc aub::cost_figures {text} {
    set patterns {
        newton_iter     {^Transient iterations = (\S+)$}
        time_points     {^Transient timepoints = (\S+)$}
        rejected_points {^Rejected timepoints = (\S+)$}
        cpu_s           {^Total analysis time \(seconds\) = (\S+)$}
    }
    set figures [dict create]
    set blocks -1
    dict for {name pattern} $patterns {
        set values [regexp -all -line -inline $pattern $text]
        set count [expr {[llength $values] / 2}]
        if {$count == 0} {
            error "no '[lindex [split $pattern =] 0]' line in the log"
        }
        if {$blocks >= 0 && $count != $blocks} {
            error "$count lines for $name but $blocks for the others"
        }
        set blocks $count
        set sum 0.0
        foreach {line value} $values {
            if {![string is double -strict $value] || $value < 0} {
                error "$name: '$value' is not a count"
            }
            set sum [expr {$sum + $value}]
        }
        dict set figures $name $sum
    }
    return $figures
}

proc aub::cost_main {path} {
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    dict for {name value} [aub::cost_figures $text] {
        aub::report $name $value
    }
}

aub::main [info script] "tclsh cost.tcl LOG" 1 aub::cost_main
