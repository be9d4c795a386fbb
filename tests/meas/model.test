source [file join [file dirname [info script]] helpers.tcl]
source [file join $meas model.tcl]

proc tone {count cycles amplitude {second_bin 0} {second_ratio 0.0}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * acos(-1) * $n / $count}]
        lappend samples [expr {$amplitude * (sin($cycles * $phase) + $second_ratio * sin($second_bin * $phase + 0.3)) + 128}]
    }
    return $samples
}

test model-sndr-known {a spur 40 dB under the tone reads 40 dB} -body {
    format %.2f [aub::sndr [tone 256 101 100.0 17 1e-2] 101]
} -result 40.00

test model-sndr-factor-2 {twice the spur reads 6 dB lower} -body {
    format %.2f [aub::sndr [tone 256 101 100.0 17 2e-2] 101]
} -result 33.98

test model-sndr-ideal-8-bit {an ideal 8-bit quantizer on a -0.5 dBFS sine gives about 49.5 dB} -body {
    set codes {}
    set amplitude [expr {0.5 * 10 ** (-0.5 / 20)}]
    for {set k 0} {$k < 4096} {incr k} {
        set x [expr {$amplitude * sin(2 * acos(-1) * 1983 * $k / 4096)}]
        lappend codes [expr {min(255, max(0, int(floor(256 * $x + 128))))}]
    }
    format %.1f [aub::sndr $codes 1983]
} -result 49.5

test model-sndr-length {a record that is not a power of two fails} -body {
    aub::sndr [tone 100 31 100.0] 31
} -returnCodes error -match glob -result {*power of two*}

test model-sndr-tone-range {a tone at Nyquist fails} -body {
    aub::sndr [tone 64 32 100.0] 32
} -returnCodes error -match glob -result {*between DC and Nyquist*}

test model-codes-missing {a missing code file fails} -body {
    aub::read_codes /nonexistent/codes.txt 4
} -returnCodes error -match glob -result {no code file*}

test model-codes-garbled {a garbled code line fails} -body {
    aub::read_codes [makeFile "0 12\n1 x3\n" garbled_codes.txt] 2
} -returnCodes error -match glob -result {*is not a sample and a code}

test model-codes-short {a sample without a code fails} -body {
    aub::read_codes [makeFile "0 12\n2 14\n" short_codes.txt] 3
} -returnCodes error -match glob -result {*no code for sample 1}

proc stage_data {gain dac_gain offset compression} {
    set inputs {}
    set decisions {}
    set outputs {}
    foreach input {-0.49 -0.4 -0.3 -0.2 -0.13 -0.1 -0.05 0.0 0.04 0.1 0.12 0.14 0.2 0.33 0.45} {
        set d [expr {$input > 0.125 ? 1 : ($input < -0.125 ? -1 : 0)}]
        set linear [expr {$gain * $input - $d * $dac_gain * 0.5 + $offset}]
        lappend inputs $input
        lappend decisions $d
        lappend outputs [expr {$linear + $compression * $linear ** 3}]
    }
    return [list $inputs $decisions $outputs]
}

test model-stage-fit-known {the fit returns the transfer that made the data} -body {
    lassign [stage_data 1.98 0.99 0.002 -0.01] inputs decisions outputs
    set fit [aub::stage_fit $inputs $decisions $outputs 0.5]
    list [format %.4f [dict get $fit gain]] [format %.4f [dict get $fit dac_gain]] \
         [format %.4f [dict get $fit offset]] [format %.3f [dict get $fit compression]]
} -result {1.9800 0.9900 0.0020 -0.010}

test model-stage-fit-sign {a negative offset and expanding transfer read as such} -body {
    lassign [stage_data 2.01 1.0 -0.002 0.02] inputs decisions outputs
    set fit [aub::stage_fit $inputs $decisions $outputs 0.5]
    list [format %.4f [dict get $fit offset]] [format %.3f [dict get $fit compression]]
} -result {-0.0020 0.020}

test model-stage-fit-decisions {levels without all three decisions fail} -body {
    aub::stage_fit {0.1 0.2 0.3 0.4 0.45} {0 1 1 1 1} {0.2 -0.1 0.1 0.3 0.4} 0.5
} -returnCodes error -match glob -result {*needs -1, 0 and +1}

test model-settled-settling {a step inside the linear range settles exponentially} -body {
    list [format %.6f [aub::settled 0.0 0.1 0.1 0.0 2.0 1.0 0.0 4.0]] \
         [format %.6f [aub::settled 0.0 -0.1 0.1 0.0 2.0 1.0 0.0 4.0]]
} -result {0.086466 -0.086466}

test model-settled-slewing {a larger step slews for 1 ns, then settles} -body {
    list [format %.6f [aub::settled 0.0 0.1 0.05 0.0 2.0 1.0 0.0 4.0]] \
         [format %.6f [aub::settled 0.1 0.0 0.05 0.0 2.0 1.0 0.0 4.0]]
} -result {0.081606 0.018394}

test model-settled-short {a step too large for the phase stops on the ramp} -body {
    list [format %.6f [aub::settled 0.0 1.0 0.05 0.0 0.0 1.0 0.0 10.0]] \
         [format %.6f [aub::settled 0.0 1.0 0.05 0.0 0.0 1.0 0.5 10.0]]
} -result {0.500000 0.981606}

test model-settled-slew-gain {a slew rate rising with the error follows its exponential} -body {
    format %.6f [aub::settled 0.0 1.0 0.02 0.1 0.0 2.0 0.0 10.0]
} -result 0.758545

test model-settled-before-turn-on {the output holds its start until the turn-on} -body {
    aub::settled 0.3 -0.2 0.05 0.0 3.0 1.0 0.4 2.5
} -result 0.3

test model-settled-garbled {a zero time constant or a slew gain past 1 / settle fails} -body {
    list [catch {aub::settled 0.0 0.1 0.05 0.0 2.0 0.0 0.0 4.0}] \
         [catch {aub::settled 0.0 0.1 0.05 1.0 2.0 1.0 0.0 4.0}] \
         [catch {aub::settled 0.0 0.1 0.0 0.0 2.0 1.0 0.0 4.0}]
} -result {1 1 1}

test model-static-target {the target behind a settled output is found again} -body {
    set dynamics [dict create slew 0.02 slew_gain 0.05 delay 3.0 settle 1.0 jump 0.3]
    set output [aub::settled -0.45 0.46 0.02 0.05 3.0 1.0 0.3 24.5]
    list [format %.4f $output] [format %.6f [aub::static_target $output -0.45 $dynamics 24.5]]
} -result {0.4593 0.460000}

proc stage_waves {starts targets slew slew_gain delay settle jump} {
    set conversions {}
    foreach start $starts target $targets {
        set wave {}
        for {set i 0} {$i <= 49} {incr i} {
            lappend wave [aub::settled $start $target $slew $slew_gain $delay $settle $jump [expr {0.5 * $i}]]
        }
        lappend conversions [dict create wave_f1 $wave wave_s1 $wave]
    }
    return $conversions
}

test model-stage-dynamics {turn-on, jump, slew line and time constant come back from waves} -body {
    set conversions [stage_waves {0.0 0.4 -0.45 0.2 -0.1 0.0} {-0.35 -0.2 0.3 0.1 0.25 0.2} \
                         0.01 0.06 2.5 1.0 0.3]
    set fit [aub::stage_dynamics $conversions 1]
    list [dict get $fit delay] [format %.2f [dict get $fit settle]] [format %.3f [dict get $fit slew]] \
         [format %.2f [dict get $fit slew_gain]]
} -result {3.0 1.00 0.010 0.06}

test model-stage-dynamics-short {too few or too short waves fail} -body {
    set conversions [stage_waves {0.0 0.4 -0.45 0.2 -0.1 0.0} {-0.35 -0.2 0.3 0.1 0.25 0.2} \
                         0.01 0.06 2.5 1.0 0.3]
    set short [lmap row $conversions {dict create wave_f1 [lrange [dict get $row wave_f1] 0 9] wave_s1 [lrange [dict get $row wave_s1] 0 9]}]
    list [catch {aub::stage_dynamics [lrange $conversions 0 1] 1}] [catch {aub::stage_dynamics $short 1}] \
         [catch {aub::stage_dynamics $conversions 2}]
} -result {1 1 1}

test model-threshold-known {a threshold lies midway between the last low and first high input} -body {
    list [aub::threshold {0.10 0.12 0.13 0.16} {0 0 1 1}] [aub::threshold {0.16 0.13 0.12 0.10} {1 1 0 0}]
} -result {0.125 0.125}

test model-threshold-not-bracketed {a threshold with inputs on one side only fails} -body {
    aub::threshold {0.10 0.12} {0 0} 0.125
} -returnCodes error -match glob -result {*not bracketed}

test model-threshold-window {inputs near the threshold are used, and the nearest beyond the window where one side has none} -body {
    list [aub::threshold {-0.40 -0.26 -0.24 -0.20 0.10} {0 0 1 1 1} -0.25] \
         [aub::threshold {-0.40 -0.24 -0.20 0.10} {0 1 1 1} -0.25] \
         [aub::threshold {0.10 -0.20 -0.24 -0.40} {1 1 1 0} -0.25]
} -result {-0.25 -0.32 -0.32}

test model-threshold-crossed {decisions that are not monotonic fail} -body {
    aub::threshold {0.10 0.12 0.13 0.16} {0 1 0 1}
} -returnCodes error -match glob -result {*not monotonic*}

test model-sampler-fit {the sampler fit returns its cubic} -body {
    set inputs {-0.5 -0.3 -0.1 0.0 0.2 0.35 0.5}
    set held {}
    foreach x $inputs {
        lappend held [expr {1e-3 + 0.999 * $x + 2e-3 * $x ** 2 - 4e-3 * $x ** 3}]
    }
    set fit [aub::sampler_fit $inputs $held]
    list [format %.4f [dict get $fit gain]] [format %.4f [dict get $fit square]] [format %.4f [dict get $fit cube]]
} -result {0.9990 0.0020 -0.0040}

test model-noise-total {an integrated noise line is read, a missing or odd one fails} -body {
    list [aub::noise_total "x = 1\nstage1_noise = 2.5e-4\n" stage1_noise] \
         [catch {aub::noise_total "stage1_noise = \n" stage1_noise}] \
         [catch {aub::noise_total "stage1_noise = -3e-4\n" stage1_noise}]
} -result {2.5e-4 1 1}

test model-levels-bracket {every flash threshold has ideal stage-3 outputs on both sides} -body {
    set outputs {}
    foreach level [aub::block_levels] {
        lappend outputs [lindex [aub::ideal_residues $level 3] end]
    }
    set bracketed {}
    foreach threshold {-0.25 0.0 0.25} {
        set below 0
        set above 0
        foreach output $outputs {
            if {$output < $threshold && $output > $threshold - 0.03} {incr below}
            if {$output > $threshold && $output < $threshold + 0.03} {incr above}
        }
        lappend bracketed [expr {$below >= 2 && $above >= 2}]
    }
    set bracketed
} -result {1 1 1}

test model-value-at {interpolation between rows, and a time outside the run fails} -body {
    set table [dict create time {0 1e-9 3e-9} v(x) {0.0 1.0 0.0}]
    list [format %.6f [aub::value_at $table v(x) 2e-9]] [catch {aub::value_at $table v(x) 4e-9}]
} -result {0.500000 1}

test model-spectrum-sfdr {a spur 40 dB under the tone reads 40 dB of SFDR, the larger of two spurs in either order} -body {
    set one [tone 256 101 100.0 17 1e-2]
    set two {}
    set three {}
    for {set n 0} {$n < 256} {incr n} {
        set phase [expr {2 * acos(-1) * $n / 256}]
        lappend two [expr {100.0 * (sin(101 * $phase) + 1e-2 * sin(17 * $phase) + 2e-3 * sin(40 * $phase)) + 128}]
        lappend three [expr {100.0 * (sin(101 * $phase) + 2e-3 * sin(17 * $phase) + 1e-2 * sin(40 * $phase)) + 128}]
    }
    lmap samples [list $one $two $three] {format %.2f [dict get [aub::spectrum $samples 101] sfdr_db]}
} -result {40.00 40.00 40.00}

test model-spectrum-factor-2 {twice the spur reads 6 dB less SFDR and 1 bit less ENOB} -body {
    set near [aub::spectrum [tone 256 101 100.0 17 1e-2] 101]
    set far [aub::spectrum [tone 256 101 100.0 17 2e-2] 101]
    list [format %.2f [dict get $far sfdr_db]] [format %.2f [expr {[dict get $near enob] - [dict get $far enob]}]]
} -result {33.98 1.00}

test model-spectrum-dbfs {a tone of 128 codes reads 0 dBFS, one of 64 codes -6.02 dBFS, in its own bin} -body {
    set full [aub::spectrum [tone 256 31 128.0 17 1e-3] 31]
    set half [aub::spectrum [tone 256 31 64.0 17 1e-3] 31]
    list [format %.2f [lindex [dict get $full dbfs] 30]] [format %.2f [dict get $half tone_dbfs]] \
         [format %.1f [lindex [dict get $half dbfs] 16]]
} -result {0.00 -6.02 -66.0}

test model-spectrum-length {a record that is not a power of two fails} -body {
    aub::spectrum [tone 200 31 100.0] 31
} -returnCodes error -match glob -result {*power of two*}

# Codes of an 8-bit quantizer on an overdriven sine, with the transition into each code of
# SHIFTS (code volts ...) moved by volts
proc histogram_codes {count cycles amplitude {shifts {}}} {
    set transitions {}
    for {set code 1} {$code <= 255} {incr code} {
        lappend transitions [expr {($code - 128) / 256.0}]
    }
    foreach {code volts} $shifts {
        lset transitions [expr {$code - 1}] [expr {[lindex $transitions [expr {$code - 1}]] + $volts}]
    }
    set codes {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$amplitude * sin(2 * acos(-1) * $cycles * $k / $count)}]
        set low 0
        set high 255
        while {$low < $high} {
            set middle [expr {($low + $high + 1) / 2}]
            if {$x >= [lindex $transitions [expr {$middle - 1}]]} {
                set low $middle
            } else {
                set high [expr {$middle - 1}]
            }
        }
        lappend codes $low
    }
    return $codes
}

test model-histogram-ideal {an ideal quantizer reads no DNL, INL or missing code} -body {
    set figures [aub::histogram_linearity [histogram_codes 32768 1021 0.51] 0.51]
    list [expr {abs([dict get $figures dnl_max]) < 0.05}] [expr {abs([dict get $figures dnl_min]) < 0.05}] \
         [expr {[dict get $figures inl_max] < 0.05}] [dict get $figures missing_codes] \
         [format %.3f [expr {1e3 * [dict get $figures lsb_v]}]]
} -result {1 1 1 0 3.906}

test model-histogram-wide-code {code 100 half an LSB wide and code 101 half an LSB narrow, with INL at their transition} -body {
    set figures [aub::histogram_linearity [histogram_codes 32768 1021 0.51 {101 0.001953125}] 0.51]
    set dnl [dict get $figures dnl]
    set inl [dict get $figures inl]
    list [format %.1f [lindex $dnl 99]] [format %.1f [lindex $dnl 100]] [format %.1f [lindex $inl 100]]
} -result {0.5 -0.5 0.5}

test model-histogram-worst {the widest and narrowest codes are picked wherever they lie} -body {
    set lsb [expr {1 / 256.0}]
    set first [aub::histogram_linearity [histogram_codes 32768 1021 0.51 [list 61 [expr {0.3 * $lsb}] 181 [expr {0.6 * $lsb}]]] 0.51]
    set second [aub::histogram_linearity [histogram_codes 32768 1021 0.51 [list 61 [expr {0.6 * $lsb}] 181 [expr {0.3 * $lsb}]]] 0.51]
    lmap figures [list $first $second] {list [format %.1f [dict get $figures dnl_max]] [format %.1f [dict get $figures dnl_min]]}
} -result {{0.6 -0.6} {0.6 -0.6}}

test model-histogram-missing {a code that never occurs counts as missing, with a DNL of -1} -body {
    set figures [aub::histogram_linearity [histogram_codes 32768 1021 0.51 {77 0.0039063}] 0.51]
    list [dict get $figures missing_codes] [format %.2f [dict get $figures dnl_min]]
} -result {1 -1.00}

test model-histogram-not-overdriven {a sine that misses an end code fails} -body {
    aub::histogram_linearity [histogram_codes 8192 1021 0.45] 0.45
} -returnCodes error -match glob -result {*does not overdrive*}

test model-histogram-garbled {a code outside 0 to 255 or not a number fails} -body {
    list [catch {aub::histogram_linearity {0 12 256 255} 0.51}] [catch {aub::histogram_linearity {0 1x 255} 0.51}]
} -result {1 1}

test model-code-difference {the largest difference is found in either order and either sign} -body {
    list [aub::code_difference {10 20 31 40} {10 22 30 40}] [aub::code_difference {10 22 30 40} {10 20 31 40}] \
         [aub::code_difference {10 20 30 43} {11 20 30 40}]
} -result {2 2 3}

test model-code-difference-garbled {unequal counts or a non-integer code fail} -body {
    list [catch {aub::code_difference {1 2 3} {1 2}}] [catch {aub::code_difference {1 2.5} {1 2}}] \
         [catch {aub::code_difference {} {}}]
} -result {1 1 1}

# Block conversions of an ideal pipe at the block run's levels
test model-median {the median of an odd and an even count, and of nothing} -body {
    list [aub::median {3 1 2}] [aub::median {4 1 3 2}] [catch {aub::median {}}]
} -result {2 2.5 1}

test model-half-wave {an output half is its p node less its n node, in 0.5 ns steps} -body {
    set table [dict create time {0 1e-9 2e-9} v(o1fp) {0.6 0.7 0.8} v(o1fn) {0.5 0.4 0.3}]
    lmap value [aub::half_wave $table 1 f 0 1e-9] {format %.2f $value}
} -result {0.10 0.20 0.30}

test model-half-wave-missing {a stage without its output columns fails} -body {
    aub::half_wave [dict create time {0 1e-9} v(o1fp) {0.6 0.7} v(o1fn) {0.5 0.4}] 2 s 0 1e-9
} -returnCodes error -match glob -result {no column v(o2sp)*}

test model-tune-slew {the slew line is scaled to the one that made the outputs} -body {
    set dynamics [dict create slew 0.02 slew_gain 0.06 delay 3.0 settle 1.0 jump 0.3]
    set inputs {}
    set decisions {}
    set outputs {}
    set starts {}
    set start 0.45
    foreach input {-0.49 -0.4 -0.3 -0.2 -0.13 -0.1 -0.05 0.0 0.04 0.1 0.12 0.14 0.2 0.33 0.45 0.48} {
        set d [expr {$input > 0.125 ? 1 : ($input < -0.125 ? -1 : 0)}]
        set target [expr {2.0 * $input - $d * 0.5}]
        lappend inputs $input
        lappend decisions $d
        lappend starts $start
        lappend outputs [aub::settled $start $target 0.01 0.06 3.0 1.0 0.3 24.5]
        set start [expr {-$start}]
    }
    set tuned [aub::tune_slew $inputs $decisions $outputs $starts $dynamics 0.5 24.5]
    list [format %.4f [dict get $tuned slew]] [format %.4f [dict get $tuned slew_gain]]
} -result {0.0100 0.0600}

proc ideal_conversions {} {
    set conversions {}
    foreach level [aub::block_levels] {
        set row [dict create level $level held $level vref 0.5 amplify_ns 24.5]
        set value $level
        set start [expr {[llength $conversions] % 2 ? 0.3 : -0.3}]
        foreach stage {1 2 3} residue [aub::ideal_residues $level 3] {
            dict set row high$stage [expr {$value > 0.125}]
            dict set row low$stage [expr {$value > -0.125}]
            dict set row residue$stage $residue
            set wave {}
            for {set i 0} {$i <= 49} {incr i} {
                lappend wave [aub::settled $start $residue 0.02 0.06 2.5 1.0 0.3 [expr {0.5 * $i}]]
            }
            dict set row wave_f$stage $wave
            dict set row wave_s$stage $wave
            set value $residue
        }
        foreach bit {0 1 2} threshold {-0.25 0.0 0.25} {
            dict set row flash$bit [expr {$value > $threshold}]
        }
        lappend conversions $row
    }
    return $conversions
}

test model-parameters-noiseless {without a noise run the model is ideal, noiseless and keeps no skew} -body {
    lassign [aub::model_parameters [ideal_conversions]] parameters
    list [format %.4f [dict get $parameters gain_1]] [format %.4f [dict get $parameters dac_gain_6]] \
         [dict get $parameters noise_input] [dict get $parameters noise_4] [dict exists $parameters skew_ns] \
         [expr {abs([dict get $parameters flash_threshold_2] - 0.25) < 0.02}]
} -result {2.0000 1.0000 0.0 0.0 0 1}

test model-parameters-noise {the noise run's figures go to their stages, and the skew is the comparator's lag over the sampler's} -body {
    set text "sampler_delay_ns = 0.2\ncomparator_delay_ns = 0.05\nsampler_noise = 1e-4\nstage1_noise = 2e-4\nstage2_noise = 3e-4\nstage3_noise = 4e-4\n"
    lassign [aub::model_parameters [ideal_conversions] $text] parameters
    list [format %.2f [dict get $parameters skew_ns]] [dict get $parameters noise_input] \
         [dict get $parameters noise_2] [dict get $parameters noise_6]
} -result {-0.15 1e-4 3e-4 4e-4}

cleanupTests
