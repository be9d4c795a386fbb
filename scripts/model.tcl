# model: block runs at one corner, then the real-number model on a near-Nyquist sine
# usage: tclsh scripts/model.tcl   (a signoff command bench; SIGNOFF_* set, run from the project root)

set root [file normalize [pwd]]
source [file join $root scripts model_runs.tcl]

# Record of the model run: 4096 samples at 20 MS/s, -0.5 dBFS, tone in bin 1983 (9.68 MHz)
set period 50e-9
set record 4096
set cycles 1983
set amplitude_dbfs -0.5
set seed 1

proc main {root} {
    global period record cycles amplitude_dbfs seed
    aub::require_signoff
    set dir $::env(SIGNOFF_DIR)

    set levels [aub::block_levels]
    aub::write_block_deck $root $dir $levels $period
    aub::write_noise_decks $root $dir
    lassign [aub::block_run $dir $levels $period] conversions block_seconds
    lassign [aub::noise_run $dir] noise_text noise_seconds
    lassign [aub::model_parameters $conversions $noise_text] parameters fits
    set parameter_file [file join $dir parameters.txt]
    aub::write_parameters $parameter_file $parameters $seed

    set started [clock milliseconds]
    set amplitude [expr {0.5 * 10 ** ($amplitude_dbfs / 20.0)}]
    set sine [list +mode=sine +samples=$record +cycles=$cycles +amplitude=$amplitude]
    set codes [aub::run_model $root $dir [list +params=$parameter_file {*}$sine] $record]
    set sndr [aub::sndr $codes $cycles]

    # the same record without noise, to show which part sets the figure
    set quiet [dict merge $parameters [dict create noise_input 0 noise_1 0 noise_2 0 noise_3 0 noise_4 0 noise_5 0 noise_6 0]]
    aub::write_parameters [file join $dir parameters_noiseless.txt] $quiet $seed
    set quiet_codes [aub::run_model $root $dir [list +params=[file join $dir parameters_noiseless.txt] {*}$sine] $record]
    set model_seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    aub::report sndr_db $sndr
    aub::report sndr_noiseless_db [aub::sndr $quiet_codes $cycles]
    dict for {name value} $parameters {
        aub::report $name $value
    }
    foreach stage {1 2 3} {
        aub::report fit_rms_mv_$stage [expr {1e3 * [dict get $fits $stage rms]}]
    }
    aub::report block_cpu_s $block_seconds
    aub::report noise_cpu_s $noise_seconds
    aub::report spice_cpu_s [expr {$block_seconds + $noise_seconds}]
    aub::report model_s $model_seconds
}

if {[catch {main $root} message]} {
    puts stderr "model: $message"
    exit 1
}
