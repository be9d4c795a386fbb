#!/usr/bin/env tclsh
# Long records of the model at every corner, from the parameters of a model-bench run: INL and
# DNL by the sine histogram, and SNDR, SFDR and ENOB of a 16,384-sample spectrum
# usage: tclsh scripts/model_records.tcl RUN_DIR OUT_DIR   (RUN_DIR holds spec/model/CORNER/)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_runs.tcl]

set corners {tt ss_cold ss_hot ff_hot}

# Histogram: a low-frequency sine 12.8 LSB over each end of the range, every phase once. The
# ss_cold model loses about 4 LSB at each end, so a smaller overdrive misses codes 0 and 255.
set histogram_record 65536
set histogram_cycles 1021
set histogram_amplitude 0.55

# Spectrum: -0.5 dBFS near Nyquist, tone in bin 7933 (9.68 MHz at 20 MS/s)
set spectrum_record 16384
set spectrum_cycles 7933
set spectrum_dbfs -0.5
set sample_rate 20e6

proc write_rows {path header rows} {
    set handle [open $path w]
    puts $handle "# $header"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# Records of one corner into DIR; returns the figures
proc corner_records {root parameters dir} {
    global histogram_record histogram_cycles histogram_amplitude
    global spectrum_record spectrum_cycles spectrum_dbfs sample_rate
    if {![file readable $parameters]} {
        error "no model parameters at $parameters"
    }
    file mkdir $dir
    file delete [file join $dir model.vvp]

    set sine [list +params=$parameters +mode=sine +samples=$histogram_record +cycles=$histogram_cycles +amplitude=$histogram_amplitude]
    set codes [aub::run_model $root $dir $sine $histogram_record]
    set linearity [aub::histogram_linearity $codes $histogram_amplitude]
    set code 0
    write_rows [file join $dir dnl.dat] "code dnl_lsb" [lmap value [dict get $linearity dnl] {list [incr code] $value}]
    set code 0
    write_rows [file join $dir inl.dat] "transition_code inl_lsb" [lmap value [dict get $linearity inl] {list [incr code] $value}]

    set amplitude [expr {0.5 * 10 ** ($spectrum_dbfs / 20.0)}]
    set sine [list +params=$parameters +mode=sine +samples=$spectrum_record +cycles=$spectrum_cycles +amplitude=$amplitude]
    set codes [aub::run_model $root $dir $sine $spectrum_record]
    set spectrum [aub::spectrum $codes $spectrum_cycles]
    set bin 0
    write_rows [file join $dir spectrum.dat] "frequency_mhz power_dbfs" \
        [lmap value [dict get $spectrum dbfs] {list [expr {[incr bin] * $sample_rate / $spectrum_record / 1e6}] $value}]

    set figures [dict create]
    foreach name {sndr_db sfdr_db enob} {
        dict set figures $name [dict get $spectrum $name]
    }
    foreach name {dnl_max dnl_min inl_max missing_codes} {
        dict set figures $name [dict get $linearity $name]
    }
    set handle [open [file join $dir figures.txt] w]
    dict for {name value} $figures {
        puts $handle [format "%s = %.6g" $name $value]
    }
    close $handle
    return $figures
}

lassign $argv run out
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/model_records.tcl RUN_DIR OUT_DIR"
    exit 2
}
file mkdir $out
set names {sndr_db sfdr_db enob dnl_max dnl_min inl_max missing_codes}
set widths [lmap name $names {expr {max(8, [string length $name])}}]
set lines [list [format "%-8s" corner][join [lmap name $names width $widths {format " %${width}s" $name}] ""]]
set worst {}
set failed 0
foreach corner $corners {
    set parameters [file join $run spec model $corner parameters.txt]
    if {[catch {corner_records $root $parameters [file join $out $corner]} figures]} {
        lappend lines [format "%-8s failed: %s" $corner $figures]
        incr failed
        continue
    }
    lappend lines [format "%-8s" $corner][join [lmap name $names width $widths {format " %${width}.3f" [dict get $figures $name]}] ""]
    if {$worst eq {} || [dict get $figures sndr_db] < $worst_sndr} {
        set worst $corner
        set worst_sndr [dict get $figures sndr_db]
    }
}
if {$worst ne {}} {
    lappend lines "worst = $worst"
}
set handle [open [file join $out summary.txt] w]
puts $handle [join $lines \n]
close $handle
puts [join $lines \n]
exit [expr {$failed > 0}]
