# Amplifier stability figures from the loop table of the amp_ac bench
# usage: tclsh amp_ac.tcl LOOPS_FILE ENDS_FILE

source [file join [file dirname [info script]] common.tcl]

# aSDV: stage 1, 2, 3 or 6; decision p (+1) or z (0); SPEED h or l
set aub::loops {}
foreach stage {1 2 3 6} {
    foreach decision {p z} {
        foreach speed {h l} {
            lappend aub::loops a$stage$decision$speed
        }
    }
}

# Rows of numbers keyed by their first word; comment lines start with #
proc aub::read_rows {path width} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set rows [dict create]
    foreach line [split [read $handle] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        if {[llength $words] != $width} {
            close $handle
            error "$path: '$line' has [llength $words] words, not $width"
        }
        foreach value [lrange $words 1 end] {
            if {![string is double -strict $value]} {
                close $handle
                error "$path: '$value' is not a number"
            }
        }
        dict lappend rows [lindex $words 0] [lrange $words 1 end]
    }
    close $handle
    return $rows
}

proc aub::min_of {values} {
    set least [lindex $values 0]
    foreach value $values {
        set least [expr {min($least, $value)}]
    }
    return $least
}

# Phase margin from the phase at crossover, with the loop's own low-frequency phase as the
# reference, read where the loop gain peaks. Whole turns of the unwrapped phase are
# taken out; a loop that starts more than 30 degrees away from 0 is inverted or broken and fails.
proc aub::margin {name start crossing} {
    set turns [expr {round($start / 360.0)}]
    set offset [expr {$start - 360.0 * $turns}]
    if {abs($offset) > 30.0} {
        error "loop $name starts at [format %.1f $offset] degrees, more than 30 degrees off 0: the loop is inverted or broken"
    }
    return [expr {180.0 + $crossing - 360.0 * $turns}]
}

# The servos hold every loop at a balanced output with its common mode at 0.55 V. An operating
# point that landed anywhere else (a railed or latched start) makes the AC figures meaningless.
proc aub::check_balance {name vod cm} {
    if {abs($vod) > 0.005 || abs($cm - 0.55) > 0.01} {
        error "loop $name settled at [format %.4f $vod] V differential and [format %.4f $cm] V common mode, not 0 and 0.55 V: a wrong operating point"
    }
}

proc aub::amp_figures {loops ends} {
    set figures [dict create]
    foreach name $aub::loops {
        if {![dict exists $loops $name]} {
            error "loop $name is missing"
        }
        lassign [lindex [dict get $loops $name] 0] gain crossover start crossing cm_crossover cm_start cm_crossing vod cm
        aub::check_balance $name $vod $cm
        dict set figures gain_$name $gain
        dict set figures crossover_$name $crossover
        dict set figures pm_$name [aub::margin $name $start $crossing]
        dict set figures cm_crossover_$name $cm_crossover
        dict set figures cm_pm_$name [aub::margin "$name (common mode)" $cm_start $cm_crossing]
    }

    set stage1 [lsearch -all -inline $aub::loops a1*]
    dict set figures gain_db [aub::min_of [lmap name $stage1 {dict get $figures gain_$name}]]
    dict set figures pm_deg [aub::min_of [lmap name $stage1 {dict get $figures pm_$name}]]
    dict set figures pm_min_deg [aub::min_of [lmap name $aub::loops {dict get $figures pm_$name}]]
    dict set figures cm_pm_min_deg [aub::min_of [lmap name $aub::loops {dict get $figures cm_pm_$name}]]

    # gain at both ends of the output range, for every amplifier at a +1 decision
    set stage1_ends {}
    set all_ends {}
    foreach name [lsearch -all -inline $aub::loops a?p?] {
        if {![dict exists $ends $name] || [llength [dict get $ends $name]] != 2} {
            error "loop $name needs a gain at both ends of the range"
        }
        set signs {}
        set gains {}
        foreach row [dict get $ends $name] {
            lassign $row reached gain
            if {abs(abs($reached) - 0.49) > 0.005} {
                error "loop $name reached [format %.4f $reached] V, not +-0.49 V"
            }
            lappend signs [expr {$reached > 0}]
            lappend gains $gain
        }
        if {[lsort -unique $signs] ne {0 1}} {
            error "loop $name needs one end of each sign"
        }
        dict set figures gain_end_$name [aub::min_of $gains]
        lappend all_ends {*}$gains
        if {[string match a1* $name]} {
            lappend stage1_ends {*}$gains
        }
    }
    dict set figures gain_end_db [aub::min_of $stage1_ends]
    dict set figures gain_end_min_db [aub::min_of $all_ends]
    return $figures
}

proc aub::amp_main {loops_path ends_path} {
    set figures [aub::amp_figures [aub::read_rows $loops_path 10] [aub::read_rows $ends_path 3]]
    dict for {name value} $figures {
        aub::report $name $value
    }
}

aub::main [info script] "tclsh amp_ac.tcl LOOPS_FILE ENDS_FILE" 2 aub::amp_main
