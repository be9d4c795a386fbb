source [file join [file dirname [info script]] helpers.tcl]
source [file join $meas residue.tcl]

set residue_columns {time vin vres hi lo vref vdd}

# One conversion row with an ideal residue plus an error
proc residue_row {vin error} {
    set hi [expr {$vin > 0.125 ? 1.2 : 0.0}]
    set lo [expr {$vin > -0.125 ? 1.2 : 0.0}]
    set decision [expr {($hi > 0.6) + ($lo > 0.6) - 1}]
    list 0 $vin [expr {2 * $vin - 0.5 * $decision + $error}] $hi $lo 0.5 1.2
}

test residue-known {a 3 mV error on one level of three is 0.3 %} -body {
    set rows [list [residue_row -0.3 0.0] [residue_row 0.05 0.003] [residue_row 0.4 -0.001]]
    lassign [run_script residue.tcl error [table_file residue_a.txt $residue_columns $rows] 0 2] status output
    list $status [format %.3f [figure $output err_pct]]
} -result {0 0.300}

test residue-worst-both-orders {the larger error wins in either order, of either sign} -body {
    set first [list [residue_row 0.2 -0.004] [residue_row -0.2 0.001]]
    set second [list [residue_row 0.2 0.001] [residue_row -0.2 -0.004]]
    set a [run_script residue.tcl error [table_file residue_b.txt $residue_columns $first] 0 1]
    set b [run_script residue.tcl error [table_file residue_c.txt $residue_columns $second] 0 1]
    list [format %.3f [figure [lindex $a 1] err_pct]] [format %.3f [figure [lindex $b 1] err_pct]]
} -result {0.400 0.400}

test residue-decision-sign {a residue built with the opposite decision is a full reference off} -body {
    set row [residue_row 0.3 0.0]
    lset row 2 [expr {2 * 0.3 + 0.5}]
    set path [table_file residue_d.txt $residue_columns [list $row]]
    format %.1f [figure [lindex [run_script residue.tcl error $path 0 0] 1] err_pct]
} -result 100.0

test residue-peak {the peak residue is the largest magnitude, either sign} -body {
    set rows [list [residue_row 0.1 0.0] [residue_row -0.12 0.0] [residue_row 0.05 0.0]]
    set path [table_file residue_e.txt $residue_columns $rows]
    format %.3f [figure [lindex [run_script residue.tcl peak $path 0 2] 1] residue_peak_v]
} -result 0.240

test residue-impossible-decisions {upper high with lower low fails} -body {
    set row [residue_row 0.3 0.0]
    lset row 4 0.0
    lindex [run_script residue.tcl error [table_file residue_f.txt $residue_columns [list $row]] 0 0] 0
} -result 1

test residue-missing {a missing file fails} -body {
    lindex [run_script residue.tcl error /nonexistent 0 0] 0
} -result 1

test residue-garbled {a missing column fails} -body {
    set path [table_file residue_g.txt {time vin vres} {{0 0.1 0.2}}]
    lindex [run_script residue.tcl error $path 0 0] 0
} -result 1

test residue-row-range {only rows FIRST to LAST count} -body {
    set rows [list [residue_row 0.2 0.02] [residue_row 0.1 0.001] [residue_row -0.1 0.002] [residue_row 0.3 0.03]]
    set path [table_file residue_h.txt $residue_columns $rows]
    format %.1f [figure [lindex [run_script residue.tcl error $path 1 2] 1] err_mv]
} -result 2.0

test residue-range-outside {a range past the last row fails} -body {
    set path [table_file residue_i.txt $residue_columns [list [residue_row 0.2 0.0]]]
    lindex [run_script residue.tcl peak $path 0 3] 0
} -result 1

# A conversion row with chosen decisions (1 or 0) and an ideal-looking residue
proc decided_row {vin hi lo} {
    list 0 $vin 0.0 [expr {$hi ? 1.2 : 0.0}] [expr {$lo ? 1.2 : 0.0}] 0.5 1.2
}

test residue-miss-none {every decision on the right side of its threshold gives 0} -body {
    set rows [list [decided_row 0.126 1 1] [decided_row 0.124 0 1] [decided_row -0.124 0 1] [decided_row -0.3 0 0]]
    set path [table_file residue_m1.txt $residue_columns $rows]
    lassign [run_script residue.tcl miss $path 0 3] status output
    list $status [figure $output threshold_miss_mv]
} -result {0 0}

test residue-miss-known {an upper decision low at +140 mV misses +125 mV by 15 mV} -body {
    set rows [list [decided_row 0.14 0 1] [decided_row 0.0 0 1]]
    set path [table_file residue_m2.txt $residue_columns $rows]
    format %.2f [figure [lindex [run_script residue.tcl miss $path 0 1] 1] threshold_miss_mv]
} -result 15.00

test residue-miss-lower-threshold {a lower decision low at -100 mV is measured from -125 mV, not +125 mV} -body {
    set path [table_file residue_m3.txt $residue_columns [list [decided_row -0.1 0 0]]]
    format %.2f [figure [lindex [run_script residue.tcl miss $path 0 0] 1] threshold_miss_mv]
} -result 25.00

test residue-miss-early-decision {an upper decision high at +110 mV misses by 15 mV the other way} -body {
    set path [table_file residue_m4.txt $residue_columns [list [decided_row 0.11 1 1]]]
    format %.2f [figure [lindex [run_script residue.tcl miss $path 0 0] 1] threshold_miss_mv]
} -result 15.00

test residue-miss-both-orders {the larger miss wins in either order} -body {
    set small [decided_row 0.135 0 1]
    set large [decided_row -0.165 0 1]
    set a [table_file residue_m5.txt $residue_columns [list $small $large]]
    set b [table_file residue_m6.txt $residue_columns [list $large $small]]
    list [format %.2f [figure [lindex [run_script residue.tcl miss $a 0 1] 1] threshold_miss_mv]] \
         [format %.2f [figure [lindex [run_script residue.tcl miss $b 0 1] 1] threshold_miss_mv]]
} -result {40.00 40.00}

test residue-miss-reference {the thresholds follow the measured reference: 0.4 V puts them at +-100 mV} -body {
    set row [decided_row 0.11 0 1]
    lset row 5 0.4
    set path [table_file residue_m7.txt $residue_columns [list $row]]
    format %.2f [figure [lindex [run_script residue.tcl miss $path 0 0] 1] threshold_miss_mv]
} -result 10.00

test residue-miss-garbled {a garbled decision fails} -body {
    set row [decided_row 0.2 1 1]
    lset row 3 high
    lindex [run_script residue.tcl miss [table_file residue_m8.txt $residue_columns [list $row]] 0 0] 0
} -result 1

test residue-miss-missing {a missing file fails} -body {
    lindex [run_script residue.tcl miss /nonexistent 0 0] 0
} -result 1

cleanupTests
