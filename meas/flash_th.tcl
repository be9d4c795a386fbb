# Flash thresholds found by bisection, and their largest shift from the held, centred case
# usage: tclsh flash_th.tcl FILE
#   FILE rows (one a flash decision): vfl (differential flash input at the latch edge, V),
#   cm (its common mode, V), d0 d1 d2 (the three decisions, 0 or vdd), flash (the comparator
#   under test, 0 to 2), held (1 with EN held through the decision), moved (the common-mode
#   move applied, V)

source [file join [file dirname [info script]] common.tcl]

# Midway between the highest input called low and the lowest called high, in volts, and
# the overlap of the two where the decisions are not monotonic
proc aub::bisected_threshold {inputs decisions} {
    set lows {}
    set highs {}
    foreach input $inputs decision $decisions {
        if {$decision > 0.5} {
            lappend highs $input
        } else {
            lappend lows $input
        }
    }
    if {[llength $lows] == 0 || [llength $highs] == 0} {
        error "the decisions do not bracket a threshold ([llength $lows] low, [llength $highs] high)"
    }
    set low [tcl::mathfunc::max {*}$lows]
    set high [tcl::mathfunc::min {*}$highs]
    return [list [expr {($low + $high) / 2.0}] [expr {max(0.0, $low - $high)}]]
}

# Rows grouped by condition: key {held moved_mv flash}, value {inputs decisions cms}
proc aub::flash_groups {table} {
    set groups [dict create]
    foreach vfl [aub::column $table vfl] cm [aub::column $table cm] \
            d0 [aub::column $table d0] d1 [aub::column $table d1] d2 [aub::column $table d2] \
            flash [aub::column $table flash] held [aub::column $table held] \
            moved [aub::column $table moved] {
        set index [expr {round($flash)}]
        if {abs($flash - $index) > 0.01 || $index < 0 || $index > 2} {
            error "flash index $flash is not 0, 1 or 2"
        }
        set decision [lindex [list $d0 $d1 $d2] $index]
        set key [list [expr {$held > 0.5}] [expr {round(1000.0 * $moved)}] $index]
        dict lappend groups $key [list $vfl $decision $cm]
    }
    return $groups
}

proc aub::flash_th_main {path} {
    set groups [aub::flash_groups [aub::read_table $path]]

    # thresholds of every condition
    set thresholds [dict create]
    set cms [dict create]
    set overlap 0.0
    dict for {key rows} $groups {
        set inputs {}
        set decisions {}
        set levels {}
        foreach row $rows {
            lassign $row input decision level
            lappend inputs $input
            lappend decisions $decision
            lappend levels $level
        }
        if {[catch {aub::bisected_threshold $inputs $decisions} result]} {
            error "held [lindex $key 0], moved [lindex $key 1] mV, flash [lindex $key 2]: $result"
        }
        lassign $result threshold spread
        dict set thresholds $key $threshold
        dict set cms $key [aub::mean $levels]
        set overlap [expr {max($overlap, $spread)}]
    }

    # every condition must hold all three thresholds
    dict for {key threshold} $thresholds {
        lassign $key held moved
        foreach index {0 1 2} {
            if {![dict exists $thresholds [list $held $moved $index]]} {
                error "held $held, moved $moved mV has no threshold for flash $index"
            }
        }
    }

    # the reference: EN held, common mode where the circuit puts it
    foreach index {0 1 2} name {th_low_mv th_mid_mv th_high_mv} {
        if {![dict exists $thresholds [list 1 0 $index]]} {
            error "no reference threshold (EN held, common mode not moved) for flash $index"
        }
        aub::report $name [expr {1000.0 * [dict get $thresholds [list 1 0 $index]]}]
    }

    # shifts from the reference
    set en_shift ""
    set cm_shift ""
    set cm_up ""
    set cm_down ""
    dict for {key threshold} $thresholds {
        lassign $key held moved index
        if {$held && $moved == 0} {
            continue
        }
        set reference [list 1 0 $index]
        set shift [expr {1000.0 * abs($threshold - [dict get $thresholds $reference])}]
        set level [expr {1000.0 * ([dict get $cms $key] - [dict get $cms $reference])}]
        if {$moved == 0} {
            set en_shift [expr {$en_shift eq "" ? $shift : max($en_shift, $shift)}]
        } else {
            set cm_shift [expr {$cm_shift eq "" ? $shift : max($cm_shift, $shift)}]
            if {$moved > 0} {
                set cm_up [expr {$cm_up eq "" ? $level : min($cm_up, $level)}]
            } else {
                set cm_down [expr {$cm_down eq "" ? $level : max($cm_down, $level)}]
            }
        }
    }
    if {$en_shift eq "" || $cm_shift eq "" || $cm_up eq "" || $cm_down eq ""} {
        error "the record lacks EN switching or a common-mode move in both directions"
    }
    aub::report en_shift_mv $en_shift
    aub::report cm_shift_mv $cm_shift
    aub::report cm_up_mv $cm_up
    aub::report cm_down_mv $cm_down
    aub::report overlap_mv [expr {1000.0 * $overlap}]
    aub::report shift_mv [expr {max($en_shift, $cm_shift)}]
}

aub::main [info script] "tclsh flash_th.tcl FILE" 1 aub::flash_th_main
