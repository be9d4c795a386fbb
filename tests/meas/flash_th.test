source [file join [file dirname [info script]] helpers.tcl]

set flash_columns {time vfl cm d0 d1 d2 flash held moved}

# Rows of one bisection: inputs that close on the threshold from both sides, the tested
# comparator deciding against it and the other two held low
proc bisection_rows {held moved flash threshold level} {
    set rows {}
    foreach offset {0.04 -0.02 0.01 -0.005 0.0025 -0.0005 0.0005} {
        set input [expr {$threshold + $offset}]
        set decisions {0 0 0}
        lset decisions $flash [expr {$input > $threshold ? 1.2 : 0.0}]
        lappend rows [list 0 $input $level {*}$decisions $flash $held $moved]
    }
    return $rows
}

# One record: {held moved flash threshold level} for each bisection
proc flash_record {name groups} {
    global flash_columns
    set rows {}
    set time 0
    foreach group $groups {
        foreach row [bisection_rows {*}$group] {
            lset row 0 [expr {$time * 50e-9}]
            lappend rows $row
            incr time
        }
    }
    return [table_file $name $flash_columns $rows]
}

set known {
    {1 0 0 -0.251 0.556} {1 0 1 0.0015 0.556} {1 0 2 0.2495 0.556}
    {0 0 0 -0.244 0.557} {0 0 1 0.0015 0.557} {0 0 2 0.2495 0.557}
    {0 0.028 0 -0.270 0.584} {0 0.028 1 0.003 0.584} {0 0.028 2 0.260 0.584}
    {0 -0.028 0 -0.238 0.528} {0 -0.028 1 0.0 0.528} {0 -0.028 2 0.235 0.528}
}

test flash-known {thresholds in mV with their signs, and the largest shift of each kind} -body {
    set output [lindex [run_script flash_th.tcl [flash_record flash_a.txt $known]] 1]
    set result {}
    foreach name {th_low_mv th_mid_mv th_high_mv en_shift_mv cm_shift_mv cm_up_mv cm_down_mv shift_mv overlap_mv} {
        lappend result [format %.1f [figure $output $name]]
    }
    set result
} -result {-251.0 1.5 249.5 7.0 19.0 28.0 -28.0 19.0 0.0}

test flash-order {the record read backwards gives the same figures} -body {
    set rows [lreverse [lrange [split [string trim [read [set handle [open [flash_record flash_b.txt $known]]]]] \n] 1 end]]
    close $handle
    set path [makeFile "[join $flash_columns " "]\n[join $rows \n]\n" flash_c.txt]
    set output [lindex [run_script flash_th.tcl $path] 1]
    list [format %.1f [figure $output shift_mv]] [format %.1f [figure $output th_low_mv]]
} -result {19.0 -251.0}

test flash-worst-both-orders {the larger of two unequal shifts wins, whichever comes first} -body {
    set up {{1 0 0 -0.25 0.55} {1 0 1 0 0.55} {1 0 2 0.25 0.55}
        {0 0 0 -0.25 0.55} {0 0 1 0 0.55} {0 0 2 0.25 0.55}
        {0 0.028 0 -0.262 0.578} {0 0.028 1 0 0.578} {0 0.028 2 0.25 0.578}}
    set down {{0 -0.028 0 -0.25 0.522} {0 -0.028 1 0 0.522} {0 -0.028 2 0.272 0.522}}
    set first [figure [lindex [run_script flash_th.tcl [flash_record flash_d.txt [concat $up $down]]] 1] cm_shift_mv]
    set second [figure [lindex [run_script flash_th.tcl [flash_record flash_e.txt [concat $down $up]]] 1] cm_shift_mv]
    list [format %.1f $first] [format %.1f $second]
} -result {22.0 22.0}

test flash-en-shift {a shift with EN switching is reported apart from the common-mode shifts} -body {
    set groups [lreplace $known 3 3 {0 0 0 -0.221 0.557}]
    set output [lindex [run_script flash_th.tcl [flash_record flash_f.txt $groups]] 1]
    list [format %.1f [figure $output en_shift_mv]] [format %.1f [figure $output shift_mv]]
} -result {30.0 30.0}

test flash-overlap {decisions that contradict each other give the overlap and the midpoint} -body {
    global flash_columns
    set rows {}
    foreach group $known {
        lappend rows {*}[bisection_rows {*}$group]
    }
    # a high decision 2 mV under the -251 mV reference threshold
    lappend rows [list 0 -0.253 0.556 1.2 0 0 0 1 0]
    set output [lindex [run_script flash_th.tcl [table_file flash_g.txt $flash_columns $rows]] 1]
    list [format %.1f [figure $output overlap_mv]] [format %.2f [figure $output th_low_mv]]
} -result {1.5 -252.25}

test flash-missing {a missing file fails} -body {
    lindex [run_script flash_th.tcl /nonexistent] 0
} -result 1

test flash-garbled {a garbled row fails} -body {
    set path [flash_record flash_h.txt $known]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set path [makeFile [string map {1.2 x1.2} $text] flash_i.txt]
    lindex [run_script flash_th.tcl $path] 0
} -result 1

test flash-no-bracket {a bisection that never crosses its threshold fails} -body {
    global flash_columns
    set rows {}
    foreach group $known {
        lappend rows {*}[bisection_rows {*}$group]
    }
    set rows [lmap row $rows {expr {[lindex $row 6] == 1 && [lindex $row 7] == 1 ? [lreplace $row 4 4 1.2] : $row}}]
    lindex [run_script flash_th.tcl [table_file flash_j.txt $flash_columns $rows]] 0
} -result 1

test flash-no-reference {a record without the held, centred case fails} -body {
    lindex [run_script flash_th.tcl [flash_record flash_k.txt [lrange $known 3 end]]] 0
} -result 1

test flash-one-direction {a record with the common mode moved one way only fails} -body {
    lindex [run_script flash_th.tcl [flash_record flash_l.txt [lrange $known 0 8]]] 0
} -result 1

test flash-missing-comparator {a condition without all three comparators fails} -body {
    lindex [run_script flash_th.tcl [flash_record flash_m.txt [lreplace $known 11 11]]] 0
} -result 1

test flash-bad-index {a comparator index other than 0, 1 or 2 fails} -body {
    global flash_columns
    set rows {}
    foreach group $known {
        lappend rows {*}[bisection_rows {*}$group]
    }
    lappend rows {0 0.5 0.55 0 0 0 3 0 0}
    lindex [run_script flash_th.tcl [table_file flash_n.txt $flash_columns $rows]] 0
} -result 1

cleanupTests
