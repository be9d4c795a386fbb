# dc64_20: the 64-level test on the transistors, and the real-number model from block runs at
# the same corner and mismatch sample on the same levels
# usage: tclsh scripts/dc64_model.tcl   (a signoff command bench; SIGNOFF_* set, run from the project root)

set root [file normalize [pwd]]
source [file join $root scripts model_runs.tcl]
source [file join $root meas levels.tcl]
source [file join $root meas dc64.tcl]

set period 50e-9
set first_row 13

# Runs a measurement script and passes its figures on
proc measure {arguments} {
    if {[catch {exec tclsh {*}$arguments 2>@1} output]} {
        error "[lindex $arguments 0] failed: $output"
    }
    puts $output
}

proc main {root} {
    global period first_row
    aub::require_signoff
    set dir $::env(SIGNOFF_DIR)

    # Transistors: the deck that signoff ran as a plain deck. The header's parameters are
    # repeated at the end because the deck's own defaults (cm_shift) would otherwise win.
    # Both decks are written before either runs, so the project's SPICE is read once.
    set body [aub::flat_deck [file join $root benches dc64_20.sp] $root]
    set title [string range $body 0 [string first \n $body]]
    set deck "$title.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append deck [string range $body [string length $title] end]
    set handle [open $::env(SIGNOFF_HEADER) r]
    foreach line [split [read $handle] \n] {
        if {[string match -nocase .param* $line]} {
            append deck $line \n
        }
    }
    close $handle
    aub::write_file [file join $dir converter.sp] "$deck.end\n"
    set block_levels [aub::block_levels]
    aub::write_block_deck $root $dir $block_levels $period
    lassign [aub::run_ngspice $dir converter] converter_text
    if {![regexp -line {^power_avg\s*=\s*(\S+)} $converter_text -> power] || ![string is double -strict $power]} {
        error "no power_avg in converter.log"
    }
    aub::report power_avg $power
    aub::report power_mw [aub::figure_in $converter_text power_mw]
    measure [list meas/dc64.tcl [file join $dir codes.txt] $first_row]
    measure [list meas/cost.tcl [file join $dir converter.log]]
    set levels [aub::level_volts]
    set transistor [aub::valid_codes [file join $dir codes.txt] $first_row [llength $levels]]

    # The 64-level run is noiseless, so the model takes no .noise run and adds no noise here.
    # In a mismatch sample the block run draws its own mismatch, because the kit's draws
    # follow the instances of each netlist, so model_lsb there compares two different draws.
    lassign [aub::block_run $dir $block_levels $period] conversions block_seconds
    lassign [aub::model_parameters $conversions] parameters fits
    set parameter_file [file join $dir parameters.txt]
    aub::write_parameters $parameter_file $parameters
    aub::write_file [file join $dir levels.txt] [join $levels \n]\n
    set model [aub::run_model $root $dir [list +params=$parameter_file +mode=levels +levels=[file join $dir levels.txt]] [llength $levels]]

    set model_levels [lrange $model 1 end-1]
    aub::report model_lsb [aub::code_difference $model_levels [lrange $transistor 1 end-1]]
    aub::report model_err_lsb [dict get [aub::dc64_figures $model_levels [aub::level_codes]] err_lsb]
    aub::report block_cpu_s $block_seconds
}

if {[catch {main $root} message]} {
    puts stderr "dc64_model: $message"
    exit 1
}
