# Stage-1 residue against its ideal value, and the peak residue of a sine
# usage: tclsh residue.tcl error FILE FIRST LAST   prints err_pct and err_mv over rows FIRST..LAST
#        tclsh residue.tcl peak FILE FIRST LAST    prints residue_peak_v
#        tclsh residue.tcl miss FILE FIRST LAST    prints threshold_miss_mv
#   FILE rows (one a conversion): vin (sampled), vres (end of amplify), hi, lo
#   (the decisions, 0 or vdd) and vref, all differential volts

source [file join [file dirname [info script]] common.tcl]

# Worst |vres - (2 vin - d vref)| in volts, d from the stage's own decisions
proc aub::residue_error {vins residues his los vrefs threshold} {
    if {[llength $vins] == 0} {
        error "no conversions"
    }
    set worst 0.0
    foreach vin $vins residue $residues hi $his lo $los vref $vrefs {
        if {$hi > $threshold && $lo < $threshold} {
            error "the upper comparator is high while the lower one is low"
        }
        set decision [expr {($hi > $threshold) + ($lo > $threshold) - 1}]
        set ideal [expr {2.0 * $vin - $decision * $vref}]
        set worst [expr {max($worst, abs($residue - $ideal))}]
    }
    return $worst
}

# Largest distance of the sampled input from a threshold (+-vref/4) on the wrong side of
# which its comparator decided, in volts; 0 when every decision is the ideal one
proc aub::threshold_miss {vins his los vrefs threshold} {
    if {[llength $vins] == 0} {
        error "no conversions"
    }
    set worst 0.0
    foreach vin $vins hi $his lo $los vref $vrefs {
        if {$hi > $threshold && $lo < $threshold} {
            error "the upper comparator is high while the lower one is low"
        }
        foreach decided [list [expr {$hi > $threshold}] [expr {$lo > $threshold}]] \
                level [list [expr {$vref / 4.0}] [expr {-$vref / 4.0}]] {
            if {$decided != ($vin > $level)} {
                set worst [expr {max($worst, abs($vin - $level))}]
            }
        }
    }
    return $worst
}

proc aub::residue_main {mode path first last} {
    if {![string is integer -strict $first] || ![string is integer -strict $last]} {
        error "FIRST and LAST must be whole numbers"
    }
    set table [aub::read_table $path]
    set rows {}
    foreach name {vin vres hi lo vref vdd} {
        set values [aub::column $table $name]
        if {$first < 0 || $last < $first || $last >= [llength $values]} {
            error "rows $first to $last are not all in $path"
        }
        lappend rows [lrange $values $first $last]
    }
    lassign $rows vins residues his los vrefs supplies
    switch -- $mode {
        error {
            set worst [aub::residue_error $vins $residues $his $los $vrefs [expr {[lindex $supplies 0] / 2.0}]]
            aub::report err_pct [expr {100.0 * $worst / 1.0}]
            aub::report err_mv [expr {1000.0 * $worst}]
        }
        peak {
            aub::report residue_peak_v [aub::max_abs $residues]
        }
        miss {
            set worst [aub::threshold_miss $vins $his $los $vrefs [expr {[lindex $supplies 0] / 2.0}]]
            aub::report threshold_miss_mv [expr {1000.0 * $worst}]
        }
        default {
            error "mode is error, peak or miss, not $mode"
        }
    }
}

aub::main [info script] "tclsh residue.tcl error|peak|miss FILE FIRST LAST" 4 aub::residue_main
