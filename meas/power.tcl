# Average power of each block from the metered converter copy, over whole clock periods
# usage: tclsh power.tcl DATA PERIOD FIRST COUNT
#   DATA    wrdata table of the power benches (bench sources and block meters)
#   PERIOD  clock period in seconds
#   FIRST   periods skipped while the pipeline fills
#   COUNT   periods averaged

source [file join [file dirname [info script]] common.tcl]

# Trapezoidal mean of a sampled waveform from START to STOP, interpolated at both ends
proc aub::window_average {times values start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "a waveform needs two or more points, as many times as values"
    }
    if {!($stop > $start)} {
        error "the window $start to $stop is empty"
    }
    set tolerance [expr {1e-9 * ($stop - $start)}]
    if {$start < [lindex $times 0] - $tolerance || $stop > [lindex $times end] + $tolerance} {
        error "the window $start to $stop is not inside the run ([lindex $times 0] to [lindex $times end])"
    }

    set area 0.0
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {!($time > $previous_time)} {
            error "time does not increase at $time"
        }
        set left [expr {max($previous_time, $start)}]
        set right [expr {min($time, $stop)}]
        if {$right > $left} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set at_left [expr {$previous_value + $slope * ($left - $previous_time)}]
            set at_right [expr {$previous_value + $slope * ($right - $previous_time)}]
            set area [expr {$area + 0.5 * ($at_left + $at_right) * ($right - $left)}]
        }
        set previous_time $time
        set previous_value $value
    }
    set covered [expr {min($stop, [lindex $times end]) - max($start, [lindex $times 0])}]
    return [expr {$area / $covered}]
}

# Elementwise sum of waveforms, each scaled: {factor values factor values ...}
proc aub::combine {terms} {
    set result {}
    foreach {factor values} $terms {
        if {![llength $result]} {
            set result [lrepeat [llength $values] 0.0]
        }
        if {[llength $values] != [llength $result]} {
            error "waveforms of [llength $values] and [llength $result] points"
        }
        set index 0
        foreach value $values {
            lset result $index [expr {[lindex $result $index] + $factor * $value}]
            incr index
        }
    }
    return $result
}

proc aub::product {first second} {
    set result {}
    foreach a $first b $second {
        lappend result [expr {$a * $b}]
    }
    return $result
}

proc aub::meter {table block} {
    if {$block eq "sampler"} {
        return [aub::column $table i(v.xdut.xs1.vpwr_sampler)]
    }
    return [aub::column $table i(v.xdut.vpwr_$block)]
}

# Mean power of each block in watts, and the bench total ("total"). ngspice counts a
# source's current from its plus node through the source, so a bench source that delivers
# power reads negative and a meter feeding its block reads positive.
proc aub::block_powers {table start stop} {
    set times [aub::column $table time]
    set vdd [aub::column $table v(vdd_src)]
    set refp [aub::column $table v(vrp_src)]
    set refn [aub::column $table v(vrn_src)]
    set vcm [aub::column $table v(vcm_src)]
    set ibias [aub::column $table v(ibias_power)]

    set waves [dict create]
    foreach block {clock sampler stage2 stages3_6 flash} {
        dict set waves $block [aub::product $vdd [aub::meter $table $block]]
    }
    dict set waves bias [aub::combine [list 1 [aub::product $vdd [aub::meter $table bias]] 1 $ibias]]
    dict set waves stage1 [aub::product $vdd \
        [aub::combine [list 1 [aub::meter $table stage1] -1 [aub::meter $table sampler]]]]
    dict set waves ladder [aub::combine [list \
        1 [aub::product $refp [aub::meter $table ladderp]] \
        1 [aub::product $refn [aub::meter $table laddern]]]]

    # reference sources less the ladder: sub-DACs, flash termination and decoupling
    dict set waves references [aub::combine [list \
        -1 [aub::product $refp [aub::column $table i(vvrp)]] \
        -1 [aub::product $refn [aub::column $table i(vvrn)]] \
        -1 [aub::product $vcm [aub::column $table i(vvcm)]] \
        -1 [dict get $waves ladder]]]

    set powers [dict create]
    dict for {block wave} $waves {
        dict set powers $block [aub::window_average $times $wave $start $stop]
    }
    set total [aub::window_average $times [aub::column $table v(power)] $start $stop]
    set supply [expr {-[aub::window_average $times \
        [aub::product $vdd [aub::column $table i(vvdd)]] $start $stop]}]

    # Every VDD load of the copy is metered, so the meters must carry exactly the VDD
    # source's power, and the blocks must add up to the bench power.
    set metered [expr {-[aub::window_average $times $ibias $start $stop]}]
    foreach block {clock bias stage1 sampler stage2 stages3_6 flash} {
        set metered [expr {$metered + [dict get $powers $block]}]
    }
    if {abs($metered - $supply) > 1e-3 * abs($supply)} {
        error [format "the VDD meters carry %.4g mW but VDD delivers %.4g mW" \
            [expr {$metered * 1e3}] [expr {$supply * 1e3}]]
    }
    set sum 0.0
    dict for {block power} $powers {
        set sum [expr {$sum + $power}]
    }
    if {abs($sum - $total) > 1e-3 * abs($total)} {
        error [format "the blocks add up to %.4g mW but the bench delivers %.4g mW" \
            [expr {$sum * 1e3}] [expr {$total * 1e3}]]
    }
    dict set powers total $total
    return $powers
}

proc aub::power_main {path period first count} {
    if {![string is double -strict $period] || $period <= 0} {
        error "PERIOD '$period' is not a positive number"
    }
    if {![string is integer -strict $first] || $first < 0 || ![string is integer -strict $count] || $count < 1} {
        error "FIRST '$first' and COUNT '$count' must be whole periods, COUNT one or more"
    }
    set start [expr {$first * $period}]
    set stop [expr {($first + $count) * $period}]
    set powers [aub::block_powers [aub::read_table $path] $start $stop]
    foreach block {clock bias ladder sampler stage1 stage2 stages3_6 flash references} {
        aub::report power_${block}_mw [expr {[dict get $powers $block] * 1e3}]
    }
    aub::report power_mw [expr {[dict get $powers total] * 1e3}]
}

aub::main [info script] "tclsh power.tcl DATA PERIOD FIRST COUNT" 4 aub::power_main
