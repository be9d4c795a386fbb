# logic_tb: compiles the self-checking bench of aub_correct around the model and runs it in Icarus
# usage: tclsh scripts/logic_tb.tcl [BENCH.sv]   (from the project root)

set root [file normalize [pwd]]

proc run_bench {root bench dir} {
    set binary [file join $dir logic_tb.vvp]
    file delete $binary
    set sources [list $bench [file join $root model aub_model.sv] [file join $root rtl aub_correct.sv]]
    foreach source $sources {
        if {![file readable $source]} {
            error "no source $source"
        }
    }
    # Icarus prints "sorry" notes on the alignment selects and still builds; any error stops it
    set status [catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]
    if {$status || ![file exists $binary]} {
        error "the bench does not compile: $message"
    }
    if {[catch {exec vvp -n $binary 2>@1} output]} {
        error "the bench run failed: $output"
    }
    puts $output
    # vvp reports some run-time faults, such as a bad string compare, and carries on
    if {[regexp -line -nocase {^.*(vvp error|fatal).*$} $output line]} {
        error "the bench run failed: $line"
    }
    if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
        error "the bench printed no failure count"
    }
    if {![regexp -line {^checked = (\d+)$} $output]} {
        error "the bench did not finish its checks"
    }
}

set bench [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root tests logic logic_tb.sv]}]

# outside signoff the build goes to a folder of our own, removed afterwards
if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir $::env(SIGNOFF_DIR)
    set scratch 0
} else {
    set dir [file join [file normalize /tmp] logic_tb_[pid]]
    file mkdir $dir
    set scratch 1
}
set status [catch {run_bench $root [file normalize $bench] $dir} message]
if {$scratch} {
    file delete -force $dir
}
if {$status} {
    puts stderr "logic_tb: $message"
    exit 1
}
