source [file join [file dirname [info script]] helpers.tcl]

set runner [file normalize [file join [file dirname [info script]] .. .. scripts logic_tb.tcl]]
set project [file normalize [file join [file dirname [info script]] .. ..]]

proc run_runner {bench} {
    global runner project
    set here [pwd]
    cd $project
    set status [catch {exec tclsh $runner $bench 2>@1} output]
    cd $here
    return [list $status $output]
}

test logic-runner-compile-error {a bench that does not compile fails the run} -body {
    lassign [run_runner [makeFile "module logic_tb; initial begin failures = ; end endmodule\n" broken_tb.sv]] status output
    list $status [string match *compile* $output]
} -result {1 1}

test logic-runner-no-count {a bench that prints no failure count fails the run} -body {
    lassign [run_runner [makeFile "module logic_tb; initial \$display(\"checked = 1\"); endmodule\n" silent_tb.sv]] status output
    list $status [string match {*no failure count*} $output]
} -result {1 1}

test logic-runner-count {a bench's failure count is passed on} -body {
    set bench [makeFile "module logic_tb; initial begin \$display(\"checked = 9\"); \$display(\"failures = 3\"); end endmodule\n" counted_tb.sv]
    lassign [run_runner $bench] status output
    list $status [figure $output failures]
} -result {0 3}

test logic-runner-fatal {a bench that stops on a fatal error fails the run, whatever it printed} -body {
    set bench [makeFile "module logic_tb; initial begin \$display(\"checked = 9\"); \$display(\"failures = 0\"); \$fatal(1, \"stop\"); end endmodule\n" fatal_tb.sv]
    lindex [run_runner $bench] 0
} -result 1

test logic-runner-missing {a missing bench file fails the run} -body {
    lindex [run_runner /nonexistent/logic_tb.sv] 0
} -result 1

cleanupTests
