# Speed toggle: cycles after each change of clock and SPEED until the codes hold within
# 1 LSB of their settled value
# usage: tclsh toggle.tcl FILE PERIOD_NS SLOW_PERIOD_NS SLOW_FROM_NS SLOW_UNTIL_NS
#   FILE has rows of time, c0..c7 and valid, among them one in the last nanosecond of
#   every clock cycle: fast cycles up to SLOW_FROM, slow ones up to SLOW_UNTIL, then fast

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] startup.tcl]

# Index of the one row in the last nanosecond before each cycle end
proc aub::cycle_rows {times ends} {
    set rows {}
    foreach end $ends {
        set found {}
        set row 0
        foreach time $times {
            if {$time > $end - 1e-9 && $time <= $end + 1e-12} {
                lappend found $row
            }
            incr row
        }
        if {[llength $found] != 1} {
            error "[llength $found] rows in the nanosecond before the cycle end at [format %.4g $end] s"
        }
        lappend rows [lindex $found 0]
    }
    return $rows
}

proc aub::toggle_main {path period slow_period slow_from slow_until} {
    foreach value [list $period $slow_period $slow_from $slow_until] {
        if {![string is double -strict $value] || $value <= 0} {
            error "periods and times must be positive numbers of nanoseconds"
        }
    }
    lassign [lmap value [list $period $slow_period $slow_from $slow_until] {expr {$value * 1e-9}}] \
        period slow_period slow_from slow_until
    if {$slow_until <= $slow_from} {
        error "SLOW_UNTIL must come after SLOW_FROM"
    }
    set table [aub::read_table $path]
    set times [aub::column $table time]
    set codes [aub::codes $table 0.5]
    set valids [aub::column $table valid]
    set last [lindex $times end]

    # cycle ends of the slow stretch and of the fast stretch after it
    set slow_ends {}
    for {set end [expr {$slow_from + $slow_period}]} {$end <= $slow_until + 1e-12} \
        {set end [expr {$end + $slow_period}]} {
        lappend slow_ends $end
    }
    set back_ends {}
    for {set end [expr {$slow_until + $period}]} {$end <= $last + 1e-9} \
        {set end [expr {$end + $period}]} {
        lappend back_ends $end
    }

    set worst 0
    foreach name {slow back} ends [list $slow_ends $back_ends] {
        set rows [aub::cycle_rows $times $ends]
        set cycles [aub::settle_cycles [lmap row $rows {lindex $codes $row}] \
                                       [lmap row $rows {lindex $valids $row}]]
        aub::report cycles_$name $cycles
        aub::report code_$name [lindex $codes [lindex $rows end]]
        set worst [expr {max($worst, $cycles)}]
    }
    aub::report cycles $worst
}

aub::main [info script] "tclsh toggle.tcl FILE PERIOD_NS SLOW_PERIOD_NS SLOW_FROM_NS SLOW_UNTIL_NS" 5 aub::toggle_main
