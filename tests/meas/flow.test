source [file join [file dirname [info script]] helpers.tcl]

set root [file normalize [file join [file dirname [info script]] .. ..]]

# Runs the flow script in its own folder and returns {exit-code output}
proc run_flow {folder args} {
    global root
    set work [file join [makeDirectory $folder] work]
    set status [catch {exec tclsh [file join $root scripts flow.tcl] {*}$args $work 2>@1} output]
    return [list $status $output]
}

proc has_figures {output} {
    regexp -line {^(drc_violations|slack_slow_ns|slack_fast_ns) = } $output
}

test flow-no-flow-home {without FLOW_HOME the script fails before any step} -body {
    set saved [array get env FLOW_HOME]
    unset -nocomplain env(FLOW_HOME)
    lassign [run_flow flow_no_home [file join $root flow config.mk]] status output
    array set env $saved
    list $status [has_figures $output] [string match "*FLOW_HOME*" $output]
} -result {1 0 1}

test flow-missing-config {a missing configuration fails} -body {
    lassign [run_flow flow_no_config /nonexistent/config.mk] status output
    list $status [has_figures $output] [string match "*missing*config.mk*" $output]
} -result {1 0 1}

test flow-synthesis-error {RTL that does not synthesise stops the flow with no figures} -body {
    set handle [open [file join $root rtl aub_correct.sv]]
    set text [read $handle]
    close $handle
    if {[regsub {endmodule} $text "endmodul" text] != 1} {
        error "the edit no longer matches rtl/aub_correct.sv"
    }
    set folder [makeDirectory flow_broken]
    set rtl [makeFile $text broken.sv $folder]
    set config [makeFile "include [file join $root flow config.mk]\nexport VERILOG_FILES = $rtl\n" \
        config.mk $folder]
    lassign [run_flow flow_broken_run $config] status output
    list $status [has_figures $output] [string match "*a flow step failed*" $output]
} -result {1 0 1}

cleanupTests
