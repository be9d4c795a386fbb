source [file join [file dirname [info script]] helpers.tcl]

# Rows every 50 ns, 0.5 ns before each fast cycle end, over a run that goes slow (200 ns)
# from 800 ns to 2400 ns and ends at 2800 ns. Codes of the slow cycle ends and of the fast
# cycles after the slow stretch come from the lists; every other row carries filler.
proc toggle_rows {slow back {filler 0}} {
    set rows {}
    for {set k 1} {$k <= 56} {incr k} {
        set end [expr {$k * 50}]
        set code $filler
        if {$end <= 800} {
            set code 153
        } elseif {$end <= 2400} {
            if {($end - 800) % 200 == 0} {
                set code [lindex $slow [expr {($end - 800) / 200 - 1}]]
            }
        } else {
            set code [lindex $back [expr {($end - 2400) / 50 - 1}]]
        }
        set row [list [expr {($end - 0.5) * 1e-9}]]
        for {set bit 0} {$bit < 8} {incr bit} {
            lappend row [expr {($code >> $bit) & 1 ? 1.2 : 0.0}]
        }
        lappend row 1.2
        lappend rows $row
    }
    return $rows
}

set steady {153 153 153 153 153 153 153 153}

test toggle-known {three slow cycles and two fast ones after the changes} -body {
    set path [table_file toggle_a.txt $code_columns \
        [toggle_rows {120 140 152 153 153 153 153 153} {150 153 154 153 153 153 153 153}]]
    lassign [run_script toggle.tcl $path 50 200 800 2400] status output
    list $status [figure $output cycles_slow] [figure $output cycles_back] [figure $output cycles] \
         [figure $output code_slow]
} -result {0 3 2 3 153}

test toggle-both-orders {the later stretch can be the worse one} -body {
    set path [table_file toggle_b.txt $code_columns \
        [toggle_rows {150 153 154 153 153 153 153 153} {120 140 130 152 153 153 153 153}]]
    lassign [run_script toggle.tcl $path 50 200 800 2400] status output
    list [figure $output cycles_slow] [figure $output cycles_back] [figure $output cycles]
} -result {2 4 4}

test toggle-slow-rows-only {rows between slow cycle ends are not read} -body {
    set path [table_file toggle_c.txt $code_columns [toggle_rows $steady $steady 17]]
    lassign [run_script toggle.tcl $path 50 200 800 2400] status output
    list $status [figure $output cycles_slow] [figure $output cycles_back]
} -result {0 1 1}

test toggle-missing-row {a cycle end with no row in the nanosecond before it fails} -body {
    set rows [toggle_rows $steady $steady]
    set path [table_file toggle_d.txt $code_columns [lreplace $rows 19 19]]
    lindex [run_script toggle.tcl $path 50 200 800 2400] 0
} -result 1

test toggle-unsettled {codes still moving when the record ends fail} -body {
    set path [table_file toggle_e.txt $code_columns \
        [toggle_rows $steady {153 153 153 153 153 160 150 153}]]
    lindex [run_script toggle.tcl $path 50 200 800 2400] 0
} -result 1

test toggle-order-of-times {SLOW_UNTIL before SLOW_FROM fails} -body {
    set path [table_file toggle_f.txt $code_columns [toggle_rows $steady $steady]]
    lindex [run_script toggle.tcl $path 50 200 2400 800] 0
} -result 1

test toggle-missing-file {a missing file fails} -body {
    lindex [run_script toggle.tcl /nonexistent/toggle.txt 50 200 800 2400] 0
} -result 1

test toggle-garbled {a garbled value fails} -body {
    set rows [toggle_rows $steady $steady]
    lset rows 30 4 1.2x
    set path [table_file toggle_g.txt $code_columns $rows]
    lindex [run_script toggle.tcl $path 50 200 800 2400] 0
} -result 1

cleanupTests
