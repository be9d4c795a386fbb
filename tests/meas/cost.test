source [file join [file dirname [info script]] helpers.tcl]
source [file join $meas cost.tcl]

proc rusage_block {iterations points rejected seconds} {
    return "Transient iterations = $iterations\n\nTransient timepoints = $points\n\nAccepted timepoints = [expr {$points - $rejected}]\n\nRejected timepoints = $rejected\n\nTotal analysis time (seconds) = $seconds\n"
}

test cost-known {one analysis: each count read from its own line} -body {
    set figures [aub::cost_figures "noise\n[rusage_block 52000 21000 1300 612.5]more noise\n"]
    list [dict get $figures newton_iter] [dict get $figures time_points] \
         [dict get $figures rejected_points] [dict get $figures cpu_s]
} -result {52000.0 21000.0 1300.0 612.5}

test cost-two-analyses {two analyses add up, whichever comes first} -body {
    set a [aub::cost_figures "[rusage_block 100 40 2 1.5][rusage_block 300 90 5 4.0]"]
    set b [aub::cost_figures "[rusage_block 300 90 5 4.0][rusage_block 100 40 2 1.5]"]
    list [dict get $a newton_iter] [dict get $a cpu_s] [dict get $b newton_iter] [dict get $b cpu_s]
} -result {400.0 5.5 400.0 5.5}

test cost-last-point-line {the per-point iteration line of 'rusage all' is not counted} -body {
    set text "[rusage_block 100 40 2 1.5]Transient iterations for the last time point = 3\n"
    dict get [aub::cost_figures $text] newton_iter
} -result 100.0

test cost-file-end-to-end {the script prints the four figures} -body {
    set path [makeFile [rusage_block 7000 2500 100 33.25] cost_log.txt]
    lassign [run_script cost.tcl $path] status output
    list $status [figure $output cpu_s] [figure $output newton_iter] [figure $output time_points]
} -result {0 33.25 7000 2500}

test cost-no-rusage {a log of a run that stopped early has no counts and fails} -body {
    set path [makeFile "doAnalyses: TRAN:  Timestep too small\n" cost_stopped.txt]
    lindex [run_script cost.tcl $path] 0
} -result 1

test cost-missing-file {a missing log fails} -body {
    lindex [run_script cost.tcl /nonexistent/run.log] 0
} -result 1

test cost-garbled {a garbled count fails} -body {
    set path [makeFile [string map {"= 7000" "= 70x0"} [rusage_block 7000 2500 100 33.25]] cost_garbled.txt]
    lindex [run_script cost.tcl $path] 0
} -result 1

test cost-unpaired {a block that lacks its time line fails} -body {
    set text "[rusage_block 100 40 2 1.5]Transient iterations = 5\nTransient timepoints = 4\nRejected timepoints = 0\n"
    catch {aub::cost_figures $text}
} -result 1

cleanupTests
