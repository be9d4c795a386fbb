# Block-run measurements for the real-number model, and the spectrum of its codes

source [file join [file dirname [info script]] common.tcl]
package require math::fourier
package require math::linearalgebra
package require math::statistics

# Ideal residues of the first STAGES 1.5-bit stages for a differential input
proc aub::ideal_residues {input stages {reference 0.5}} {
    set residues {}
    set value $input
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set decision [expr {$value > $reference / 4 ? 1 : ($value < -$reference / 4 ? -1 : 0)}]
        set value [expr {2.0 * $value - $decision * $reference}]
        lappend residues $value
    }
    return $residues
}

# Input levels of the block run. Each level puts the flash input (stage 3's output) 6 or 24 mV
# to one side of a flash threshold and, where an input can do both, stage 1's input 6 mV to
# one side of one of its thresholds, so these comparators are bracketed from both sides. The ends
# of the range give the largest residues. Among the inputs that hit their targets we take
# the one farthest from the levels already chosen.
proc aub::block_levels {} {
    set stage_targets {}
    foreach threshold {-0.125 0.125} {
        foreach offset {-0.006 0.006} {
            lappend stage_targets [list 0 [expr {$threshold + $offset}]]
        }
    }
    set flash_targets {}
    foreach offset {-0.006 0.006 -0.024 0.024} {
        foreach threshold {-0.25 0.0 0.25} {
            lappend flash_targets [list 3 [expr {$threshold + $offset}]]
        }
    }
    set levels {-0.49 0.49}
    foreach flash_target $flash_targets stage_target $stage_targets {
        set targets [list $flash_target]
        if {$stage_target ne {}} {
            lappend targets $stage_target
        }
        set level [aub::level_for $levels $targets]
        if {$level eq {}} {
            lappend levels [aub::level_for $levels [list $stage_target]]
            set level [aub::level_for $levels [list $flash_target]]
        }
        if {$level eq {}} {
            error "no input reaches the targets $targets"
        }
        lappend levels $level
    }
    return $levels
}

# The input on a 0.1 mV grid that puts every {stage value} target within 1.5 mV, farthest
# from LEVELS, or nothing
proc aub::level_for {levels targets} {
    set best {}
    set best_distance -1
    for {set step -4900} {$step <= 4900} {incr step} {
        set input [expr {$step * 1e-4}]
        set residues [aub::ideal_residues $input 3]
        set hit 1
        foreach target $targets {
            lassign $target stage value
            set reached [expr {$stage == 0 ? $input : [lindex $residues [expr {$stage - 1}]]}]
            if {abs($reached - $value) > 0.0015} {
                set hit 0
                break
            }
        }
        if {!$hit} {
            continue
        }
        set distance 1.0
        foreach level $levels {
            set distance [expr {min($distance, abs($input - $level))}]
        }
        if {$distance > $best_distance} {
            set best $input
            set best_distance $distance
        }
    }
    return $best
}

# Linear interpolation of a column of a wrdata table at a time
proc aub::value_at {table name time} {
    set times [aub::column $table time]
    set values [aub::column $table $name]
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time < [lindex $times $low] || $time > [lindex $times $high]} {
        error "time $time lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Least squares: ROWS of regressors against VALUES, returns the coefficients and the rms residual
proc aub::least_squares {rows values} {
    set count [llength $rows]
    set width [llength [lindex $rows 0]]
    if {$count < $width + 1} {
        error "$count points cannot fit $width coefficients with a residual"
    }
    set normal [math::linearalgebra::mkMatrix $width $width 0.0]
    set right [math::linearalgebra::mkVector $width 0.0]
    foreach row $rows value $values {
        if {[llength $row] != $width} {
            error "regressor rows of unequal length"
        }
        for {set i 0} {$i < $width} {incr i} {
            set ri [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $ri * $value}]
            for {set j 0} {$j < $width} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $ri * [lindex $row $j]}]
            }
        }
    }
    set coefficients [math::linearalgebra::solveGauss $normal $right]
    set sum 0.0
    foreach row $rows value $values {
        set fitted 0.0
        foreach r $row c $coefficients {
            set fitted [expr {$fitted + $r * $c}]
        }
        set sum [expr {$sum + ($value - $fitted) ** 2}]
    }
    return [list $coefficients [expr {sqrt($sum / $count)}]]
}

# Residue transfer of one stage at the end of its amplify phase:
#   output = gain * input - decision * dac_gain * reference + offset, then
#   output + compression * output^3 for the amplifier's loss of gain at its output swing
# Two passes: the linear fit, then the cubic on the linear prediction.
proc aub::stage_fit {inputs decisions outputs reference} {
    if {[llength $inputs] != [llength $outputs] || [llength $inputs] != [llength $decisions]} {
        error "inputs, decisions and outputs differ in number"
    }
    set seen [lsort -unique $decisions]
    if {$seen ne {-1 0 1}} {
        error "the levels give decisions {$seen}; a fit needs -1, 0 and +1"
    }
    set rows {}
    foreach input $inputs decision $decisions {
        lappend rows [list $input [expr {-$decision * $reference}] 1.0]
    }
    lassign [aub::least_squares $rows $outputs] linear
    lassign $linear gain dac_gain offset
    set rows {}
    foreach input $inputs decision $decisions {
        set predicted [expr {$gain * $input - $decision * $dac_gain * $reference + $offset}]
        lappend rows [list $input [expr {-$decision * $reference}] 1.0 [expr {$predicted ** 3}]]
    }
    lassign [aub::least_squares $rows $outputs] coefficients rms
    lassign $coefficients gain dac_gain offset compression
    return [dict create gain $gain dac_gain $dac_gain offset $offset compression $compression rms $rms]
}

# A comparator threshold from inputs and 0/1 decisions: midway between the highest input
# read low and the lowest read high, which must not cross. Inputs within 0.1 V of NEAR are
# used where they bracket it. The flash's outer thresholds are reached from outside only
# through the ends of every stage's range, where compression at ss_cold moved stage 3's
# output by 36 mV past its target, so a side with no input in the window takes its nearest.
proc aub::threshold {inputs decisions {near {}}} {
    foreach window {0.1 {}} {
        set below {}
        set above {}
        foreach input $inputs decision $decisions {
            if {$near ne {} && $window ne {} && abs($input - $near) > $window} {
                continue
            }
            if {$decision} {
                lappend above $input
            } else {
                lappend below $input
            }
        }
        if {[llength $below] > 0 && [llength $above] > 0} {
            break
        }
    }
    if {[llength $below] == 0 || [llength $above] == 0} {
        error "the threshold near $near is not bracketed"
    }
    set high [tcl::mathfunc::max {*}$below]
    set low [tcl::mathfunc::min {*}$above]
    if {$high >= $low} {
        error "decisions are not monotonic near $near: low at $high, high at $low"
    }
    return [expr {($high + $low) / 2.0}]
}

# Sampler DC transfer, held = s0 + s1 x + s2 x^2 + s3 x^3
proc aub::sampler_fit {inputs held} {
    set rows {}
    foreach input $inputs {
        lappend rows [list 1.0 $input [expr {$input ** 2}] [expr {$input ** 3}]]
    }
    lassign [aub::least_squares $rows $held] coefficients rms
    lassign $coefficients s0 s1 s2 s3
    return [dict create offset $s0 gain $s1 square $s2 cube $s3 rms $rms]
}

# rms of an integrated noise figure printed by ngspice (onoise_total)
proc aub::noise_total {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the noise run's output"
    }
    if {$value <= 0 || $value > 0.1} {
        error "$name = $value V rms is not a plausible noise figure"
    }
    return $value
}

# Per conversion k: the sampled input and what each stage decided and left at the end of its
# amplify phase in a block run. Stage 1 samples at the end of period 5+k and each later stage
# half a period on.
proc aub::block_conversions {table levels period} {
    set first 5
    set half [expr {$period / 2}]
    set conversions {}
    set k 0
    foreach level $levels {
        set sampled [expr {($first + $k) * $period}]
        set row [dict create level $level]
        dict set row held [aub::value_at $table v(held) [expr {$sampled - 0.5e-9}]]
        dict set row vref [aub::value_at $table v(vref) [expr {$sampled + $half - 0.5e-9}]]
        set vdd [aub::value_at $table v(vdd) $sampled]
        dict set row amplify_ns [expr {($half - 0.5e-9) * 1e9}]
        foreach stage {1 2 3} {
            set decided [expr {$sampled + ($stage - 1) * $half + 12e-9}]
            set settled [expr {$sampled + $stage * $half - 0.5e-9}]
            foreach half_name {f s} {
                dict set row wave_$half_name$stage [aub::half_wave $table $stage $half_name \
                    [expr {$sampled + ($stage - 1) * $half}] $settled]
            }
            set high [expr {[aub::value_at $table v(h$stage) $decided] > $vdd / 2}]
            set low [expr {[aub::value_at $table v(l$stage) $decided] > $vdd / 2}]
            if {$high && !$low} {
                error "conversion $k: stage $stage decided high above and low below its range"
            }
            dict set row high$stage $high
            dict set row low$stage $low
            dict set row residue$stage [aub::value_at $table v(r$stage) $settled]
        }
        set decided [expr {$sampled + 3 * $half + 12e-9}]
        foreach bit {0 1 2} {
            dict set row flash$bit [expr {[aub::value_at $table v(f$bit) $decided] > $vdd / 2}]
        }
        lappend conversions $row
        incr k
    }
    return $conversions
}

# One differential output half (f or s) of a stage from START to STOP in 0.5 ns steps, in V
proc aub::half_wave {table stage half_name start stop} {
    set wave {}
    set count [expr {int(round(($stop - $start) / 0.5e-9))}]
    for {set i 0} {$i <= $count} {incr i} {
        set time [expr {$start + $i * 0.5e-9}]
        lappend wave [expr {[aub::value_at $table v(o$stage${half_name}p) $time]
                            - [aub::value_at $table v(o$stage${half_name}n) $time]}]
    }
    return $wave
}

# Output of a stage TIME ns into its amplify phase, from the mean START of its halves. At
# turn-on, DELAY ns into the phase, the halves meet and jump a fraction JUMP of the way to
# TARGET. The output then slews at SLEW + SLEW_GAIN * error V/ns (the block runs show the
# slope rising with the error) until the slope has fallen to error / SETTLE, and from there
# the error decays with time constant SETTLE ns.
proc aub::settled {start target slew slew_gain delay settle jump time} {
    if {$slew <= 0 || $settle <= 0 || $slew_gain < 0 || $slew_gain * $settle >= 1} {
        error "slew rate $slew V/ns, its gain $slew_gain /ns and time constant $settle ns do not make a step response"
    }
    set left [expr {$time - $delay}]
    if {$left <= 0} {
        return $start
    }
    set start [expr {$start + $jump * ($target - $start)}]
    set step [expr {$target - $start}]
    set direction [expr {$step < 0 ? -1.0 : 1.0}]
    set size [expr {abs($step)}]
    set linear [expr {$slew / (1.0 / $settle - $slew_gain)}]
    if {$size <= $linear} {
        return [expr {$target - $step * exp(-$left / $settle)}]
    }
    if {$slew_gain > 0} {
        set floor [expr {$slew / $slew_gain}]
        set slewing [expr {log(($size + $floor) / ($linear + $floor)) / $slew_gain}]
        if {$slewing >= $left} {
            return [expr {$target - $direction * (($size + $floor) * exp(-$slew_gain * $left) - $floor)}]
        }
    } else {
        set slewing [expr {($size - $linear) / $slew}]
        if {$slewing >= $left} {
            return [expr {$start + $direction * $slew * $left}]
        }
    }
    return [expr {$target - $direction * $linear * exp(-($left - $slewing) / $settle)}]
}

# Dynamics of a stage from its output waves (mean of the halves, 0.5 ns steps from the start
# of the amplify phase):
#   delay   the median time of the largest 0.5 ns step, the turn-on, plus one step
#   jump    the median fraction of its whole move that a wave makes in that step
#   slew    a line through slope against error where the error is 20 to 400 mV
#   settle  the decay of the error from 8 mV to 0.5 mV
# Only waves that end flat give errors, since the others never reach their target.
proc aub::stage_dynamics {conversions stage} {
    set waves {}
    foreach row $conversions {
        set wave {}
        foreach f [dict get $row wave_f$stage] s [dict get $row wave_s$stage] {
            if {$f eq {} || $s eq {}} {
                error "stage $stage: output halves of unequal length"
            }
            lappend wave [expr {0.5 * ($f + $s)}]
        }
        if {[llength $wave] < 30} {
            error "stage $stage: an output wave holds [llength $wave] points, too few"
        }
        lappend waves $wave
    }
    if {[llength $waves] < 4} {
        error "stage $stage: [llength $waves] output waves are too few to fit its dynamics"
    }

    set turn_on {}
    foreach wave $waves {
        set largest 0.0
        set index 1
        for {set i 1} {$i < 20} {incr i} {
            set change [expr {abs([lindex $wave $i] - [lindex $wave [expr {$i - 1}]])}]
            if {$change > $largest} {
                set largest $change
                set index $i
            }
        }
        lappend turn_on $index
    }
    set on [expr {int(round([aub::median $turn_on]))}]
    set delay [expr {0.5 * $on}]

    set jumps {}
    set errors {}
    set slopes {}
    set constants {}
    foreach wave $waves {
        set start [lindex $wave 0]
        set end [lindex $wave end]
        if {abs($end - $start) > 0.1} {
            lappend jumps [expr {([lindex $wave $on] - $start) / ($end - $start)}]
        }
        if {abs([lindex $wave end-8] - $end) > 1e-3} {
            continue
        }
        set first {}
        set last {}
        for {set i [expr {$on + 1}]} {$i + 1 < [llength $wave]} {incr i} {
            set error [expr {abs([lindex $wave $i] - $end)}]
            if {$error > 0.02 && $error < 0.4} {
                lappend errors [list 1.0 $error]
                lappend slopes [expr {abs([lindex $wave [expr {$i + 1}]] - [lindex $wave [expr {$i - 1}]])}]
            }
            if {$error < 0.008 && $error > 0.0005} {
                if {$first eq {}} {
                    set first [list $i $error]
                }
                set last [list $i $error]
            }
        }
        if {$first ne {} && [lindex $last 0] - [lindex $first 0] >= 2 && [lindex $last 1] < [lindex $first 1]} {
            lappend constants [expr {0.5 * ([lindex $last 0] - [lindex $first 0]) / log([lindex $first 1] / [lindex $last 1])}]
        }
    }
    if {[llength $jumps] == 0 || [llength $slopes] < 3 || [llength $constants] == 0} {
        error "stage $stage: too few waves settle within their phase to fit the dynamics"
    }
    set jump [expr {min(0.9, max(0.0, [aub::median $jumps]))}]
    set settle [aub::median $constants]
    lassign [aub::least_squares $errors $slopes] line
    lassign $line slew slew_gain
    set slew_gain [expr {min(0.8 / $settle, max(0.0, $slew_gain))}]
    if {$slew <= 0} {
        error "stage $stage: the slope does not fall with the error"
    }
    return [dict create slew $slew slew_gain $slew_gain delay $delay settle $settle jump $jump]
}

proc aub::median {values} {
    if {[llength $values] == 0} {
        error "median of nothing"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {0.5 * ([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle])}]
}

# The target a stage aimed at from its settled OUTPUT and the mean START of its halves.
# Settling is monotonic in the target.
proc aub::static_target {output start dynamics time} {
    dict with dynamics {}
    set low -2.0
    set high 2.0
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[aub::settled $start $middle $slew $slew_gain $delay $settle $jump $time] < $output} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The wave slopes come mostly from small steps, and the large steps slew more slowly than
# their line. The slew line is therefore scaled to make the targets behind the settled
# outputs best fit a straight transfer, over a grid of 0.3 to 1.2 times each coefficient.
proc aub::tune_slew {inputs decisions outputs starts dynamics reference time} {
    set best {}
    foreach scale {0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2} {
        foreach gain_scale {0.0 0.3 0.6 0.8 1.0 1.2} {
            set trial [dict merge $dynamics [dict create slew [expr {$scale * [dict get $dynamics slew]}] \
                                                 slew_gain [expr {$gain_scale * [dict get $dynamics slew_gain]}]]]
            set rows {}
            set targets {}
            foreach input $inputs decision $decisions output $outputs start $starts {
                lappend rows [list $input [expr {-$decision * $reference}] 1.0]
                lappend targets [aub::static_target $output $start $trial $time]
            }
            lassign [aub::least_squares $rows $targets] - rms
            if {$best eq {} || $rms < $best_rms} {
                set best $trial
                set best_rms $rms
            }
        }
    }
    return $best
}

proc aub::pick {conversions key} {
    set values {}
    foreach row $conversions {
        lappend values [dict get $row $key]
    }
    return $values
}

proc aub::decisions_of {conversions stage} {
    set decisions {}
    foreach high [aub::pick $conversions high$stage] low [aub::pick $conversions low$stage] {
        lappend decisions [expr {$high + $low - 1}]
    }
    return $decisions
}

# A figure printed as "name = value" in a run's output
proc aub::figure_in {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no $name in the run's output"
    }
    return $value
}

# Parameters of the model from the block conversions, in the order written to its file, and
# the stage fits. Without the noise run's output the model is noiseless and keeps no skew,
# which a DC input does not see.
proc aub::model_parameters {conversions {noise_text {}}} {
    set reference [aub::mean [aub::pick $conversions vref]]
    set parameters [dict create reference $reference]

    set sampler [aub::sampler_fit [aub::pick $conversions level] [aub::pick $conversions held]]
    foreach key {offset gain square cube} {
        dict set parameters sampler_$key [dict get $sampler $key]
    }
    if {$noise_text ne {}} {
        set skew [expr {[aub::figure_in $noise_text comparator_delay_ns] - [aub::figure_in $noise_text sampler_delay_ns]}]
        dict set parameters skew_ns $skew
        dict set parameters noise_input [aub::noise_total $noise_text sampler_noise]
    } else {
        dict set parameters noise_input 0.0
    }

    # Each stage's static transfer is fitted to the targets behind its settled outputs
    set time [lindex [aub::pick $conversions amplify_ns] 0]
    dict set parameters amplify_ns $time
    set inputs [aub::pick $conversions held]
    foreach stage {1 2 3} {
        set outputs [aub::pick $conversions residue$stage]
        set decisions [aub::decisions_of $conversions $stage]
        set starts {}
        foreach row $conversions {
            lappend starts [expr {0.5 * ([lindex [dict get $row wave_f$stage] 0] + [lindex [dict get $row wave_s$stage] 0])}]
        }
        set dynamics [aub::stage_dynamics $conversions $stage]
        set dynamics [aub::tune_slew $inputs $decisions $outputs $starts $dynamics $reference $time]
        set targets {}
        foreach output $outputs start $starts {
            lappend targets [aub::static_target $output $start $dynamics $time]
        }
        set fit [aub::stage_fit $inputs $decisions $targets $reference]
        set fit [dict merge $fit $dynamics]
        set noise 0.0
        if {$noise_text ne {}} {
            set noise [aub::noise_total $noise_text stage${stage}_noise]
        }
        set copies [expr {$stage < 3 ? $stage : "3 4 5 6"}]
        foreach copy $copies {
            foreach key {gain dac_gain offset compression slew slew_gain delay settle jump} {
                dict set parameters ${key}_$copy [dict get $fit $key]
            }
            dict set parameters noise_$copy $noise
        }
        dict set fits $stage $fit
        set inputs $outputs
    }

    # Stage 1's comparators from the levels; the other stages' offsets hide in the redundancy,
    # so they keep the ladder's +-Vref/4
    set levels [aub::pick $conversions level]
    dict set parameters threshold_high_1 [aub::threshold $levels [aub::pick $conversions high1] 0.125]
    dict set parameters threshold_low_1 [aub::threshold $levels [aub::pick $conversions low1] -0.125]
    foreach stage {2 3 4 5 6} {
        dict set parameters threshold_high_$stage [expr {$reference / 4}]
        dict set parameters threshold_low_$stage [expr {-$reference / 4}]
    }
    set flash_inputs [aub::pick $conversions residue3]
    foreach bit {0 1 2} nominal {-0.25 0.0 0.25} {
        dict set parameters flash_threshold_$bit [aub::threshold $flash_inputs [aub::pick $conversions flash$bit] $nominal]
    }
    return [list $parameters $fits]
}

# Codes of a model run: lines "sample code", returns COUNT codes from sample 0 on
proc aub::read_codes {path count} {
    if {![file readable $path]} {
        error "no code file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set codes [dict create]
    foreach line $lines {
        if {![regexp {^\s*(-?\d+)\s+(\d+)\s*$} $line -> sample code] || $code > 255} {
            error "$path: '$line' is not a sample and a code"
        }
        dict set codes $sample $code
    }
    set result {}
    for {set sample 0} {$sample < $count} {incr sample} {
        if {![dict exists $codes $sample]} {
            error "$path has no code for sample $sample"
        }
        lappend result [dict get $codes $sample]
    }
    return $result
}

# Spectrum of a coherent record of codes with the tone in bin CYCLES. Every other bin but DC
# is noise and distortion; the largest of them is the spur. Bin powers are in dBFS, where a
# sine of FULL_SCALE codes amplitude reads 0 dBFS. The record length must be a power of two.
proc aub::spectrum {samples cycles {full_scale 128}} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        error "the record must hold a power of two samples, at least 16 (has $count)"
    }
    if {$cycles <= 0 || $cycles >= $count / 2} {
        error "the tone must lie between DC and Nyquist"
    }
    set mean [aub::mean $samples]
    set centred {}
    foreach sample $samples {
        lappend centred [expr {$sample - $mean}]
    }
    set spectrum [math::fourier::dft $centred]
    set reference [expr {($full_scale * $count / 2.0) ** 2}]
    set tone 0.0
    set rest 0.0
    set spur 0.0
    set bins {}
    for {set bin 1} {$bin <= $count / 2} {incr bin} {
        lassign [lindex $spectrum $bin] re im
        set power [expr {$re * $re + $im * $im}]
        if {$bin == $cycles} {
            set tone $power
        } else {
            set rest [expr {$rest + $power}]
            set spur [expr {max($spur, $power)}]
        }
        lappend bins [expr {$power > 0.0 ? 10.0 * log10($power / $reference) : -300.0}]
    }
    if {$tone <= 0.0} {
        error "no power at the tone's bin"
    }
    if {$rest <= 0.0} {
        error "no noise or distortion at all, so SNDR is unbounded"
    }
    set sndr [expr {10.0 * log10($tone / $rest)}]
    return [dict create sndr_db $sndr sfdr_db [expr {10.0 * log10($tone / $spur)}] \
                        enob [expr {($sndr - 1.76) / 6.02}] \
                        tone_dbfs [expr {10.0 * log10($tone / $reference)}] dbfs $bins]
}

proc aub::sndr {samples cycles} {
    return [dict get [aub::spectrum $samples $cycles] sndr_db]
}

# Sine-wave histogram test: transition levels from the cumulative histogram of an overdriven
# sine of known AMPLITUDE about 0 (arcsine correction), DNL of codes 1 .. top-1 against their
# mean width, and INL of transitions 1 .. top against the least-squares line, both in LSB
proc aub::histogram_linearity {codes amplitude {bits 8}} {
    set top [expr {(1 << $bits) - 1}]
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > $top} {
            error "'$code' is not a $bits-bit code"
        }
    }
    set limits {}
    for {set code 1} {$code <= $top} {incr code} {
        lappend limits [expr {$code - 0.5}]
    }
    set counts [math::statistics::histogram $limits $codes]
    if {[lindex $counts 0] == 0 || [lindex $counts end] == 0} {
        error "the sine does not overdrive both ends of the range"
    }

    set total [llength $codes]
    set below 0
    set transitions {}
    for {set code 1} {$code <= $top} {incr code} {
        incr below [lindex $counts [expr {$code - 1}]]
        lappend transitions [expr {-$amplitude * cos(acos(-1) * $below / $total)}]
    }
    set width [expr {([lindex $transitions end] - [lindex $transitions 0]) / ($top - 1)}]
    if {$width <= 0.0} {
        error "the transitions do not rise with the code"
    }

    set dnl {}
    set missing 0
    for {set code 1} {$code < $top} {incr code} {
        set low [lindex $transitions [expr {$code - 1}]]
        set high [lindex $transitions $code]
        lappend dnl [expr {($high - $low) / $width - 1.0}]
        if {[lindex $counts $code] == 0} {
            incr missing
        }
    }

    set rows {}
    for {set code 1} {$code <= $top} {incr code} {
        lappend rows [list 1.0 $code]
    }
    lassign [aub::least_squares $rows $transitions] line
    lassign $line intercept slope
    set inl {}
    foreach level $transitions row $rows {
        set code [lindex $row 1]
        lappend inl [expr {($level - $intercept - $slope * $code) / $slope}]
    }
    return [dict create dnl $dnl inl $inl dnl_max [tcl::mathfunc::max {*}$dnl] \
                        dnl_min [tcl::mathfunc::min {*}$dnl] inl_max [aub::max_abs $inl] \
                        missing_codes $missing lsb_v $width]
}

# Largest |model code - transistor code| over the codes of the same levels
proc aub::code_difference {model transistor} {
    if {[llength $model] != [llength $transistor] || [llength $model] == 0} {
        error "[llength $model] model codes against [llength $transistor] transistor codes"
    }
    set worst 0
    foreach first $model second $transistor {
        if {![string is integer -strict $first] || ![string is integer -strict $second]} {
            error "'$first' against '$second' is not a pair of codes"
        }
        set worst [expr {max($worst, abs($first - $second))}]
    }
    return $worst
}
