source [file join [file dirname [info script]] helpers.tcl]
source [file join $meas amp_ac.tcl]

set amp_loops {}
foreach stage {1 2 3 6} {
    foreach decision {p z} {
        foreach speed {h l} {
            lappend amp_loops a$stage$decision$speed
        }
    }
}

proc loops_text {rows} {
    set text "# loop gain_db crossover_hz phase_start_deg phase_x_deg cm_crossover_hz cm_phase_start_deg cm_phase_x_deg vod_v cm_v\n"
    foreach row $rows {
        append text [join $row " "]\n
    }
    return $text
}

# sixteen loops with one changed value; column 0 is the gain
proc loop_rows {{name ""} {column 0} {value 0}} {
    global amp_loops
    set rows {}
    foreach loop $amp_loops {
        set row [list $loop 65.0 6e7 -1.5 -118.0 1.2e7 0.5 -88.0 0.0002 0.5497]
        if {$loop eq $name} {
            lset row [expr {$column + 1}] $value
        }
        lappend rows $row
    }
    return $rows
}

proc ends_text {{name ""} {sign 1} {gain 0}} {
    global amp_loops
    set text "# end-of-range gain: loop vod gain_db\n"
    foreach level {0.49 -0.49} {
        foreach loop [lsearch -all -inline $amp_loops a?p?] {
            set value 63.0
            if {$loop eq $name && $level * $sign > 0} {
                set value $gain
            }
            append text "$loop [expr {$level - 0.0001}] $value\n"
        }
    }
    return $text
}

test amp-known {gain and margins of a plain table} -body {
    set loops [makeFile [loops_text [loop_rows a1zl 0 55.0]] amp_loops_a.txt]
    set ends [makeFile [ends_text] amp_ends_a.txt]
    lassign [run_script amp_ac.tcl $loops $ends] status output
    list $status [figure $output gain_db] [figure $output pm_deg] [figure $output pm_min_deg] \
        [figure $output cm_pm_min_deg] [figure $output gain_end_db]
} -result {0 55 62 62 92 63}

test amp-margin-reference {a loop unwrapped a whole turn off keeps its margin} -body {
    set rows [loop_rows]
    lset rows 4 3 358.5
    lset rows 4 4 242.0
    set loops [makeFile [loops_text $rows] amp_loops_j.txt]
    set ends [makeFile [ends_text] amp_ends_j.txt]
    figure [lindex [run_script amp_ac.tcl $loops $ends] 1] pm_a2ph
} -result 62

test amp-inverted-loop {a loop that starts near 180 degrees fails with a message} -body {
    set rows [loop_rows]
    lset rows 9 6 188.7
    set loops [makeFile [loops_text $rows] amp_loops_k.txt]
    set ends [makeFile [ends_text] amp_ends_k.txt]
    lassign [run_script amp_ac.tcl $loops $ends] status output
    list $status [string match "*a3pl (common mode) starts at -171.3 degrees*inverted*" $output]
} -result {1 1}

test amp-worst-margin-both-orders {the least margin is found in an early or a late loop} -body {
    set early [makeFile [loops_text [loop_rows a1ph 3 -132.0]] amp_loops_b.txt]
    set late [makeFile [loops_text [loop_rows a6zl 3 -132.0]] amp_loops_c.txt]
    set ends [makeFile [ends_text] amp_ends_b.txt]
    set a [lindex [run_script amp_ac.tcl $early $ends] 1]
    set b [lindex [run_script amp_ac.tcl $late $ends] 1]
    list [figure $a pm_deg] [figure $a pm_min_deg] [figure $b pm_deg] [figure $b pm_min_deg]
} -result {48 48 62 48}

test amp-cm-worst-both-orders {the least common-mode margin, first or last} -body {
    set early [makeFile [loops_text [loop_rows a1ph 6 -140.0]] amp_loops_d.txt]
    set late [makeFile [loops_text [loop_rows a6zl 6 -139.0]] amp_loops_e.txt]
    set ends [makeFile [ends_text] amp_ends_c.txt]
    list [figure [lindex [run_script amp_ac.tcl $early $ends] 1] cm_pm_min_deg] \
        [figure [lindex [run_script amp_ac.tcl $late $ends] 1] cm_pm_min_deg]
} -result {40 41}

test amp-end-gain-sign {the lower of the two ends, whichever sign} -body {
    set loops [makeFile [loops_text [loop_rows]] amp_loops_f.txt]
    set up [makeFile [ends_text a1ph 1 51.0] amp_ends_d.txt]
    set down [makeFile [ends_text a1pl -1 52.0] amp_ends_e.txt]
    set late [makeFile [ends_text a6pl -1 50.0] amp_ends_l.txt]
    set c [lindex [run_script amp_ac.tcl $loops $late] 1]
    list [figure [lindex [run_script amp_ac.tcl $loops $up] 1] gain_end_db] \
        [figure [lindex [run_script amp_ac.tcl $loops $down] 1] gain_end_db] \
        [figure $c gain_end_db] [figure $c gain_end_min_db]
} -result {51 52 63 50}

test amp-end-not-reached {an end the servo did not reach fails} -body {
    set loops [makeFile [loops_text [loop_rows]] amp_loops_m.txt]
    set text [string map {"a2pl 0.4899 " "a2pl 0.3 "} [ends_text]]
    set ends [makeFile $text amp_ends_m.txt]
    lindex [run_script amp_ac.tcl $loops $ends] 0
} -result 1

test amp-wrong-state {a loop that settled railed fails with a message} -body {
    set loops [makeFile [loops_text [loop_rows a3zh 7 0.93]] amp_loops_n.txt]
    set ends [makeFile [ends_text] amp_ends_n.txt]
    lassign [run_script amp_ac.tcl $loops $ends] status output
    list $status [string match "*a3zh settled at 0.9300 V differential*wrong operating point*" $output]
} -result {1 1}

test amp-wrong-common-mode {a loop whose common mode is 20 mV off fails} -body {
    set loops [makeFile [loops_text [loop_rows a1ph 8 0.57]] amp_loops_o.txt]
    set ends [makeFile [ends_text] amp_ends_o.txt]
    lindex [run_script amp_ac.tcl $loops $ends] 0
} -result 1

test amp-missing-loop {a table without stage 6's loops fails} -body {
    set loops [makeFile [loops_text [lrange [loop_rows] 0 11]] amp_loops_g.txt]
    set ends [makeFile [ends_text] amp_ends_f.txt]
    lindex [run_script amp_ac.tcl $loops $ends] 0
} -result 1

test amp-failed-measure {a margin that ngspice could not measure fails} -body {
    set rows [loop_rows]
    lset rows 2 4 failed
    set loops [makeFile [loops_text $rows] amp_loops_h.txt]
    set ends [makeFile [ends_text] amp_ends_g.txt]
    lindex [run_script amp_ac.tcl $loops $ends] 0
} -result 1

test amp-missing-end {one end of the range missing fails} -body {
    set loops [makeFile [loops_text [loop_rows]] amp_loops_i.txt]
    set text [join [lrange [split [ends_text] \n] 0 end-3] \n]
    set ends [makeFile $text amp_ends_h.txt]
    lindex [run_script amp_ac.tcl $loops $ends] 0
} -result 1

test amp-missing-file {a missing file fails} -body {
    lindex [run_script amp_ac.tcl /nonexistent/loops.txt /nonexistent/ends.txt] 0
} -result 1

cleanupTests
