#!/usr/bin/env tclsh
# Datasheet plots from a sign-off run folder, drawn by gnuplot.
# usage: tclsh scripts/plots.tcl RUN_DIR OUT_DIR ?RECORDS_DIR?
#   RUN_DIR      holds spec/BENCH/CORNER/, or - for the model records alone
#   RECORDS_DIR  the output of scripts/model_records.tcl

source [file join [file dirname [info script]] .. meas common.tcl]
source [file join [file dirname [info script]] .. meas levels.tcl]

proc plot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot: $message"
    }
}

proc data_file {path rows} {
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

lassign $argv run out records
if {$run eq "" || $out eq "" || [llength $argv] > 3 || ($run eq "-" && $records eq "")} {
    puts stderr "usage: tclsh scripts/plots.tcl RUN_DIR OUT_DIR ?RECORDS_DIR?"
    exit 2
}
file mkdir $out
set terminal "set terminal pngcairo size 640,400 font ',10' noenhanced"

# Model spectrum and linearity at the corner of the lowest long-record SNDR
proc record_plots {records out terminal} {
    set handle [open [file join $records summary.txt] r]
    set summary [read $handle]
    close $handle
    if {![regexp -line {^worst = (\S+)$} $summary -> corner]} {
        error "no worst corner in $records/summary.txt"
    }
    set dir [file join $records $corner]
    foreach name {spectrum.dat dnl.dat inl.dat figures.txt} {
        if {![file readable [file join $dir $name]]} {
            error "no $name in $dir"
        }
    }
    set handle [open [file join $dir figures.txt] r]
    set figures [read $handle]
    close $handle
    foreach name {sndr_db sfdr_db enob} {
        regexp -line "^$name = (\\S+)$" $figures -> value
        set $name [format %.1f $value]
    }

    plot "$terminal
set output '$out/model_spectrum_$corner.png'
set xlabel 'frequency (MHz)'
set ylabel 'power (dBFS)'
set yrange \[-120:5\]
set xrange \[0:10\]
set grid
set label 1 'SNDR $sndr_db dB, SFDR $sfdr_db dB, ENOB $enob' at graph 0.03, graph 0.94
plot '$dir/spectrum.dat' using 1:2 with lines notitle
"
    plot "$terminal
set output '$out/model_linearity_$corner.png'
set multiplot layout 2,1
set grid
set xrange \[0:255\]
set ylabel 'DNL (LSB)'
unset xlabel
plot '$dir/dnl.dat' using 1:2 with steps title 'model, $corner'
set xlabel 'code'
set ylabel 'INL (LSB)'
plot '$dir/inl.dat' using 1:2 with lines title 'model, $corner'
unset multiplot
"
}

if {$records ne ""} {
    record_plots $records $out $terminal
}
if {$run eq "-"} {
    exit 0
}
set work [file join $run plots]
file mkdir $work

# stage-1 residue transfer at tt
set table [aub::read_table [file join $run spec residue tt conversions.txt]]
set rows {}
foreach vin [aub::column $table vin] vres [aub::column $table vres] {
    lappend rows [list $vin $vres]
}
data_file $work/residue.dat $rows
plot "$terminal
set output '$out/residue_tt.png'
set xlabel 'sampled input (V, differential)'
set ylabel 'stage-1 residue (V)'
set grid
set key top left
set samples 201
set xrange \[-0.5:0.5\]
below(x) = x <= 0 ? 2*x + 0.5 : 1/0
middle(x) = abs(x) <= 0.25 ? 2*x : 1/0
above(x) = x >= 0 ? 2*x - 0.5 : 1/0
plot below(x) with lines lc 'gray' title 'ideal, d = -1, 0, +1', middle(x) with lines lc 'gray' notitle, above(x) with lines lc 'gray' notitle, '$work/residue.dat' with points pt 7 ps 0.8 title 'extracted amp1, tt'
"

# stage-1 loop gain and phase at tt, +1 decision, 20 MS/s
set table [aub::read_table [file join $run spec amp_ac tt loop_a1ph.txt]]
set rows {}
foreach frequency [aub::column $table frequency] gain [aub::column $table loop_db] phase [aub::column $table loop_phase] {
    lappend rows [list $frequency $gain $phase]
}
data_file $work/loop.dat $rows
plot "$terminal
set output '$out/amp_loop_tt.png'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'loop gain (dB)'
set y2label 'loop phase (deg)'
set ytics nomirror
set y2tics
set grid
plot '$work/loop.dat' using 1:2 with lines title 'gain', '' using 1:3 axes x1y2 with lines title 'phase'
"

# 64-level code errors after offset removal, every corner
set series {}
foreach corner {tt ss_cold ss_hot ff_hot} {
    set path [file join $run spec dc64_20 $corner codes.txt]
    set codes [lrange [aub::valid_codes $path 13 [llength [aub::level_volts]]] 1 end-1]
    set errors [lmap code $codes ideal [aub::level_codes] {expr {$code - $ideal}}]
    set offset [aub::mean $errors]
    set rows [lmap ideal [aub::level_codes] error $errors {list $ideal [expr {$error - $offset}]}]
    data_file $work/dc64_$corner.dat $rows
    lappend series "'$work/dc64_$corner.dat' with linespoints title '$corner'"
}
plot "$terminal
set output '$out/dc64_errors.png'
set xlabel 'ideal code'
set ylabel 'code error after offset removal (LSB)'
set yrange \[-1.5:1.5\]
set xrange \[0:255\]
set grid
plot [join $series ", "]
"
