source [file join [file dirname [info script]] helpers.tcl]
source [file join $meas power.tcl]
source [file join $meas .. scripts power_blocks.tcl]

set power_columns {
    time v(vdd_src) v(vrp_src) v(vrn_src) v(vcm_src) i(vvdd) i(vvrp) i(vvrn) i(vvcm)
    v(power) v(ibias_power) i(v.xdut.vpwr_clock) i(v.xdut.vpwr_bias) i(v.xdut.vpwr_stage1)
    i(v.xdut.xs1.vpwr_sampler) i(v.xdut.vpwr_stage2) i(v.xdut.vpwr_stages3_6)
    i(v.xdut.vpwr_flash) i(v.xdut.vpwr_ladderp) i(v.xdut.vpwr_laddern)
}

# A converter at 1.2 V whose clock meter alternates 0 and 200 uA every 10 ns (100 uA mean)
# and whose other loads are steady. Expected means in mW: clock 0.12, bias 0.06 + 0.005
# from IBIAS, sampler 0.12, stage 1 0.36 without it, stage 2 0.24, stages 3 to 6 0.36,
# flash 0.012, ladder 0.8 * 40u - 0.3 * 40u = 0.02, references 0.0445 - 0.02 = 0.0245.
proc power_rows {} {
    set rows {}
    for {set step 0} {$step <= 8} {incr step} {
        set clock [expr {$step % 2 ? 200e-6 : 0.0}]
        set values [dict create clock $clock bias 50e-6 stage1 400e-6 sampler 100e-6 \
            stage2 200e-6 stages3_6 300e-6 flash 10e-6 ladderp 40e-6 laddern -40e-6 \
            vvrp -60e-6 vvrn 30e-6 vvcm -10e-6 ibias_power 5e-6]
        set load 0.0
        foreach block {clock bias stage1 stage2 stages3_6 flash} {
            set load [expr {$load + [dict get $values $block]}]
        }
        set vvdd [expr {-$load}]
        set power [expr {1.2 * $load + [dict get $values ibias_power] \
            - (0.8 * [dict get $values vvrp] + 0.3 * [dict get $values vvrn] + 0.55 * [dict get $values vvcm])}]
        dict with values {
            lappend rows [list [expr {$step * 10e-9}] 1.2 0.8 0.3 0.55 $vvdd $vvrp $vvrn $vvcm \
                $power $ibias_power $clock $bias $stage1 $sampler $stage2 $stages3_6 $flash \
                $ladderp $laddern]
        }
    }
    return $rows
}

proc power_table {rows} {
    global power_columns
    set table [dict create]
    foreach name $power_columns {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name $power_columns value $row {
            dict lappend table $name $value
        }
    }
    return $table
}

proc milliwatts {powers} {
    set result {}
    foreach block {clock bias ladder sampler stage1 stage2 stages3_6 flash references total} {
        lappend result $block [format %.4f [expr {[dict get $powers $block] * 1e3}]]
    }
    return $result
}

# ---- Window average ----

test power-average-known {a triangle between 0 and 2 averages 1, and 1.5 over a peak} -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [aub::window_average $times $values 0 4] [aub::window_average $times $values 0.5 1.5]
} -result {1.0 1.5}

test power-average-uneven {uneven steps are weighted by their length} -body {
    format %.6f [aub::window_average {0 1 3} {0 0 4} 0 3]
} -result 1.333333

test power-average-sign {a negative waveform averages negative} -body {
    aub::window_average {0 1 2} {-1 -3 -1} 0 2
} -result -2.0

test power-average-outside {a window past the end of the run fails} -body {
    aub::window_average {0 1 2} {1 1 1} 1 3
} -returnCodes error -match glob -result {*not inside the run*}

test power-average-empty {an empty window fails} -body {
    aub::window_average {0 1 2} {1 1 1} 1 1
} -returnCodes error -match glob -result {*is empty*}

test power-average-time-order {time that steps back fails} -body {
    aub::window_average {0 2 1 3} {1 1 1 1} 0 3
} -returnCodes error -match glob -result {*does not increase*}

# ---- Blocks ----

test power-blocks-known {each block from its own meter, with ngspice's current signs} -body {
    milliwatts [aub::block_powers [power_table [power_rows]] 0 80e-9]
} -result {clock 0.1200 bias 0.0650 ladder 0.0200 sampler 0.1200 stage1 0.3600 stage2 0.2400 stages3_6 0.3600 flash 0.0120 references 0.0245 total 1.3215}

test power-blocks-whole-periods {two of the four clock periods give the same mean} -body {
    dict get [milliwatts [aub::block_powers [power_table [power_rows]] 20e-9 60e-9]] clock
} -result 0.1200

test power-blocks-swapped-meter {a VDD meter read with the wrong sign fails the supply balance} -body {
    set rows {}
    foreach row [power_rows] {
        lset row 17 [expr {-[lindex $row 17]}]
        lappend rows $row
    }
    aub::block_powers [power_table $rows] 0 80e-9
} -returnCodes error -match glob -result {the VDD meters carry*}

test power-blocks-unmetered {a bench power that the blocks do not account for fails} -body {
    set rows {}
    foreach row [power_rows] {
        lset row 9 [expr {2 * [lindex $row 9]}]
        lappend rows $row
    }
    aub::block_powers [power_table $rows] 0 80e-9
} -returnCodes error -match glob -result {the blocks add up to*}

test power-blocks-missing-column {a table without a block meter fails} -body {
    set table [power_table [power_rows]]
    dict unset table i(v.xdut.vpwr_flash)
    aub::block_powers $table 0 80e-9
} -returnCodes error -match glob -result {no column i(v.xdut.vpwr_flash)*}

# ---- Script ----

test power-file-end-to-end {the script prints each block in mW over whole periods} -body {
    set path [table_file power_supplies.txt $power_columns [power_rows]]
    lassign [run_script power.tcl $path 20e-9 1 3] status output
    list $status [figure $output power_stage1_mw] [figure $output power_ladder_mw] [figure $output power_mw]
} -result {0 0.36 0.02 1.3215}

test power-missing-file {a missing table fails} -body {
    lindex [run_script power.tcl /nonexistent/supplies.txt 20e-9 1 3] 0
} -result 1

test power-garbled {a garbled value fails} -body {
    set rows [power_rows]
    lset rows 3 12 5.0e-5x
    set path [table_file power_garbled.txt $power_columns $rows]
    lindex [run_script power.tcl $path 20e-9 1 3] 0
} -result 1

test power-no-periods {a count of no periods fails} -body {
    set path [table_file power_count.txt $power_columns [power_rows]]
    lindex [run_script power.tcl $path 20e-9 1 0] 0
} -result 1

# ---- Metered copy ----

test power-copy-product {every VDD load of the converter is metered in the copy} -body {
    set out [makeDirectory power_copy]
    aub::power_copy [file normalize [file join $meas ..]] $out
    set handle [open [file join $out aubpipe.spice] r]
    set text [read $handle]
    close $handle
    list [regexp -nocase -line {^X\S+ VDD } $text] \
         [regexp -all -line {^VPWR_\S+ } $text] \
         [regexp -line {^XS4 VDD_STAGES3_6 } $text]
} -cleanup {
    removeDirectory power_copy
} -result {0 8 1}

test power-copy-sampler {the stage-1 samplers move onto their own metered net} -body {
    set lines [split "* stage\n.subckt aub_stage_s1 VDD VSS VIN\nXSSP VDD VSS VIN CSP aub_bsw\nXCMP VDD VSS VIN\n+ HI aub_cmp\n.ends aub_stage_s1" \n]
    join [aub::meter_subckt $lines aub_stage_s1 {aub_bsw {VDD VDD_SAMPLER}} {{VPWR_SAMPLER VDD VDD_SAMPLER 0}} {}] |
} -result {* stage|.subckt aub_stage_s1 VDD VSS VIN|XSSP VDD_SAMPLER VSS VIN CSP aub_bsw|XCMP VDD VSS VIN|+ HI aub_cmp|VPWR_SAMPLER VDD VDD_SAMPLER 0|.ends aub_stage_s1}

test power-copy-unmetered {a new instance left on VDD fails} -body {
    set lines [split ".subckt aubpipe VDD VSS\nXS1 VDD VSS A aub_stage_s1\nXNEW VSS\n+ VDD B aub_new\n.ends aubpipe" \n]
    aub::meter_subckt $lines aubpipe {XS1 {VDD VDD_STAGE1}} {} VDD
} -returnCodes error -result {XNEW in aubpipe is on VDD without a meter}

test power-copy-missing-block {a block that the netlist no longer has fails} -body {
    set lines [split ".subckt aubpipe VDD VSS\nXS1 VDD VSS A aub_stage_s1\n.ends aubpipe" \n]
    aub::meter_subckt $lines aubpipe {XS1 {VDD VDD_STAGE1} XS2 {VDD VDD_STAGE2}} {} VDD
} -returnCodes error -result {no instance or cell XS2 in aubpipe}

cleanupTests
