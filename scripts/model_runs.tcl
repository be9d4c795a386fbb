# Block runs and model runs shared by the model benches and the long model records

source [file join [file dirname [info script]] .. meas model.tcl]

proc aub::require_signoff {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set; run this under signoff"
        }
    }
}

proc aub::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ---- Decks ----

# Stages 1 to 3 and the flash in a chain, on DC levels. Stages 4 to 6 are stage 3's circuit,
# and the flash after stage 3 sees the load and termination it has after stage 6.
proc aub::block_deck {root levels period} {
    set first 4
    set count [llength $levels]
    set points "0 0 [expr {$first * $period + 2e-9}] 0"
    set k 0
    foreach level $levels {
        set start [expr {($first + $k) * $period + 3e-9}]
        set stop [expr {($first + $k + 1) * $period + 2e-9}]
        append points " $start $level $stop $level"
        incr k
    }
    set stop_time [expr {($first + $count + 2) * $period}]
    return [aub::inline_project $root [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) @ROOT@ $root @POINTS@ $points @STOP@ $stop_time @PERIOD@ $period] {* model block run: stages 1 to 3 and the flash on DC levels
.include @HEADER@
.include @NETLIST@
.param period=@PERIOD@ speed=1 ibias=10u
.include @ROOT@/spice/aub_stage.spice
.include @ROOT@/spice/aub_flash2.spice
.include @ROOT@/benches/fixture.spice

* Level k moves just after a clock fall and is sampled at the end of period 5+k
VLEVEL level 0 pwl(@POINTS@)
BINP vinp_src 0 v=0.55 + 0.5*v(level)
BINN vinn_src 0 v=0.55 - 0.5*v(level)

XCLK vdd 0 clk p1 p1b p1e p1eb p2 p2b p2e p2eb aub_clkgen
XBIAS vdd 0 ibias speed ib1 ib2 ib3 vcb vcmi aub_bias
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 aub_ladder

* The ladder's decoupling starts charged, since it needs over a microsecond through the string
.ic v(xlad.xc1.1)=0.0625 v(xlad.xc2.1)=0.125 v(xlad.xc3.1)=0.1875 v(xlad.xc4.1)=0.25
.ic v(xlad.xc5.1)=0.3125 v(xlad.xc6.1)=0.375 v(xlad.xc7.1)=0.4375
.ic v(t1)=0.0625 v(t2)=0.125 v(t3)=0.1875 v(t4)=0.25 v(t5)=0.3125 v(t6)=0.375 v(t7)=0.4375

XS1 vdd 0 p1 p1b p1e p1eb p2 p2b vinp vinn vrefp vrefn vcm t5 t3 vcmi ib1
+ o1fp o1fn o1sp o1sn h1 l1 aub_stage_s1
XS2 vdd 0 p2e p2eb p1 p1b o1sp o1sn o1fp o1fn vrefp vrefn vcm t5 t3 vcmi vcb ib2
+ o2fp o2fn o2sp o2sn h2 l2 aub_stage_s2
XS3 vdd 0 p1e p1eb p2 p2b o2sp o2sn o2fp o2fn vrefp vrefn vcm t5 t3 vcmi vcb ib3
+ o3fp o3fn o3sp o3sn h3 l3 aub_stage_s3
XFL vdd 0 p2eb p1 p1b o3fp o3fn o3sp o3sn vrefp vrefn t2 t4 t6 f0 f1 f2 aub_flash2

* reference decoupling and clock wiring as in the converter
XDRP vrefp 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XDRN vrefn 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
XDCM vcm 0 cap_cmim w=36.5e-6 l=36.5e-6 m=1
CWP1 p1 0 50f
CWP1B p1b 0 50f
CWP2 p2 0 50f
CWP2B p2b 0 50f
CWP1E p1e 0 30f
CWP1EB p1eb 0 30f
CWP2E p2e 0 30f
CWP2EB p2eb 0 30f

* differential probes: the held sample, and each stage's output as the mean of its halves
BHELD held 0 v=v(xs1.csp) - v(xs1.csn)
BR1 r1 0 v=0.5*(v(o1fp) - v(o1fn) + v(o1sp) - v(o1sn))
BR2 r2 0 v=0.5*(v(o2fp) - v(o2fn) + v(o2sp) - v(o2sn))
BR3 r3 0 v=0.5*(v(o3fp) - v(o3fn) + v(o3sp) - v(o3sn))
BREF vref 0 v=v(vrefp) - v(vrefn)

.control
save v(level) v(held) v(r1) v(r2) v(r3) v(vref) v(vdd) v(h1) v(l1) v(h2) v(l2) v(h3) v(l3) v(f0) v(f1) v(f2) v(o1fp) v(o1fn) v(o1sp) v(o1sn) v(o2fp) v(o2fn) v(o2sp) v(o2sn) v(o3fp) v(o3fn) v(o3sp) v(o3sn)
tran 10n @STOP@ 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata blocks.txt v(level) v(held) v(r1) v(r2) v(r3) v(vref) v(vdd) v(h1) v(l1) v(h2) v(l2) v(h3) v(l3) v(f0) v(f1) v(f2) v(o1fp) v(o1fn) v(o1sp) v(o1sn) v(o2fp) v(o2fn) v(o2sp) v(o2sn) v(o3fp) v(o3fn) v(o3sp) v(o3sn)
rusage traniter tranpoints accept rejected time
.endc
.end
}]]
}

# Noise estimate from .noise, since transient devices are silent: the sampler in its tracking
# phase, and stages 1 to 3 in their amplify phase each loaded by the next stage sampling. The
# DC paths are noiseless servos (1 F filters, noisy=0 resistors) as in the loop-gain bench,
# because the summing nodes and the CMFB node float at DC.
proc aub::noise_circuit {root} {
    set text [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) @ROOT@ $root] {* model noise run: sampler and stages 1 to 3, .noise
.include @HEADER@
.include @NETLIST@
* KLU breaks .noise
.option sparse
.include @ROOT@/spice/aub_stage.spice
.include @ROOT@/spice/aub_flash2.spice

VVDD vdd 0 {vdd}
VVRP vrefp 0 0.8
VVRN vrefn 0 0.3
VVCM vcm 0 0.55
VGB gbias 0 {vdd + 0.55}
VON on 0 {vdd}
VOFF off 0 0
VSP speed 0 {vdd}
IIB 0 ibias 10u
RIB ibias 0 10meg
XBIAS vdd 0 ibias speed ib1 ib2 ib3 vcb vcmi aub_bias
XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 aub_ladder

* Input at 0 V through the bench's 25 ohm
VINP vinp_src 0 0.55 ac 1
VINN vinn_src 0 0.55
RINP vinp_src vinp 25
RINN vinn_src vinn 25

* Sampler tracking: stage 1 in its sampling phase, the boosted gates held at VDD above the input
XSS vdd 0 on off on off off on vinp vinn vrefp vrefn vcm t5 t3 vcmi ib1
+ sfp sfn ssp ssn shi slo aub_stage_s1
RBSP xss.xssp.top gbias 1G noisy=0
RBSN xss.xssn.top gbias 1G noisy=0
RBFP xss.xsfp.top gbias 1G noisy=0
RBFN xss.xsfn.top gbias 1G noisy=0
BSAMPLED sampled 0 v=0.5*(v(xss.csp) + v(xss.cfp) - v(xss.csn) - v(xss.cfn)) - v(xss.xp) + v(xss.xn)

* Stage 1 amplifying with d = +1 (its latches held by nodeset), stage 2 sampling on its outputs
XA1 vdd 0 off on off off on off vinp vinn vrefp vrefn vcm t5 t3 vcmi ib1
+ a1fp a1fn a1sp a1sn a1hi a1lo aub_stage_s1
XL2 vdd 0 on off off on a1sp a1sn a1fp a1fn vrefp vrefn vcm t5 t3 vcmi vcb ib2
+ l2fp l2fn l2sp l2sn l2hi l2lo aub_stage_s2
XSV1 vdd 0 vcmi vcb gbias xa1.xp xa1.xn xa1.cmf a1fp a1fn xa1.xfp.g xa1.xfn.g servo
RJ1P xa1.xamp.xjp.g gbias 1G noisy=0
RJ1N xa1.xamp.xjn.g gbias 1G noisy=0
RJ1PX xa1.xamp.xjp_g gbias 1G noisy=0
RJ1NX xa1.xamp.xjn_g gbias 1G noisy=0
BR1 r1 0 v=0.5*(v(a1fp) - v(a1fn) + v(a1sp) - v(a1sn))

* Stage 2 amplifying, stage 3 sampling
XA2 vdd 0 off off on off a2csp a2csn a2cfp a2cfn vrefp vrefn vcm t5 t3 vcmi vcb ib2
+ a2fp a2fn a2sp a2sn a2hi a2lo aub_stage_s2
XL3 vdd 0 on off off on a2sp a2sn a2fp a2fn vrefp vrefn vcm t5 t3 vcmi vcb ib3
+ l3fp l3fn l3sp l3sn l3hi l3lo aub_stage_s3
XSV2 vdd 0 vcmi vcb gbias xa2.xp xa2.xn xa2.cmf a2fp a2fn xa2.xfp.g xa2.xfn.g servo
RJ2P xa2.xamp.xjp.g gbias 1G noisy=0
RJ2N xa2.xamp.xjn.g gbias 1G noisy=0
RJ2PX xa2.xamp.xjp_g gbias 1G noisy=0
RJ2NX xa2.xamp.xjn_g gbias 1G noisy=0
BR2 r2 0 v=0.5*(v(a2fp) - v(a2fn) + v(a2sp) - v(a2sn))

* Stage 3 amplifying into the flash, its termination off
XA3 vdd 0 off off on off a3csp a3csn a3cfp a3cfn vrefp vrefn vcm t5 t3 vcmi vcb ib3
+ a3fp a3fn a3sp a3sn a3hi a3lo aub_stage_s3
XFL vdd 0 on off on a3fp a3fn a3sp a3sn vrefp vrefn t2 t4 t6 f0 f1 f2 aub_flash2
XSV3 vdd 0 vcmi vcb gbias xa3.xp xa3.xn xa3.cmf a3fp a3fn xa3.xfp.g xa3.xfn.g servo
RJ3P xa3.xamp.xjp.g gbias 1G noisy=0
RJ3N xa3.xamp.xjn.g gbias 1G noisy=0
RJ3PX xa3.xamp.xjp_g gbias 1G noisy=0
RJ3NX xa3.xamp.xjn_g gbias 1G noisy=0
BR3 r3 0 v=0.5*(v(a3fp) - v(a3fn) + v(a3sp) - v(a3sn))

* The amplifiers' tail bias is held on its gate through the amplify phase and floats at DC,
* where it settled 0.26 V high and starved the tails, so it is tied to its bias line. The
* switches leak about 50 pA, so the tie is 10 Mohm rather than the 1 Gohm of the servos.
RH1 xa1.ibh ib1 10meg noisy=0
RH2 xa2.ibh ib2 10meg noisy=0
RH3 xa3.ibh ib3 10meg noisy=0

.nodeset v(a1hi)={vdd} v(a1lo)={vdd} v(a2hi)={vdd} v(a2lo)={vdd} v(a3hi)={vdd} v(a3lo)={vdd}
.nodeset v(a1fp)=0.55 v(a1fn)=0.55 v(a1sp)=0.55 v(a1sn)=0.55
.nodeset v(a2fp)=0.55 v(a2fn)=0.55 v(a2sp)=0.55 v(a2sn)=0.55
.nodeset v(a3fp)=0.55 v(a3fn)=0.55 v(a3sp)=0.55 v(a3sn)=0.55

}]
    # servo subcircuit, kept outside the map because it holds its own braces
    append text {
* Noiseless DC servos: output differential at 0 V through the summing nodes, output common
* mode at 0.55 V through the CMFB node around VCB; the flip-around switches' boosted gates
* held at VDD above mid-rail
.subckt servo VDD VSS VCMI VCB GBIAS SP SN CFB OFP OFN GFP GFN
EDM dm_err VSS vol='-50*(v(OFP) - v(OFN))'
RDM dm_err dm_filt 1meg noisy=0
CDM dm_filt VSS 1
EBP bias_p VSS vol='v(VCMI) - v(dm_filt)'
EBN bias_n VSS vol='v(VCMI) + v(dm_filt)'
RBP bias_p SP 1G noisy=0
RBN bias_n SN 1G noisy=0
ECM cm_err VSS vol='v(VCB) + 500*((v(OFP) + v(OFN))/2 - 0.55)'
RCM cm_err cm_filt 1meg noisy=0
CCM cm_filt VSS 1
RCMB cm_filt CFB 10G noisy=0
RGFP GFP GBIAS 1G noisy=0
RGFN GFN GBIAS 1G noisy=0
.ends servo
}
    return [aub::inline_project $root $text]
}

# The operating point is found once, by gmin stepping, and handed to the analyses as a
# nodeset of every node. Each ac and noise analysis solves its own operating point, and
# from the bare deck every one of them fell into gmin stepping (about 800 iterations).
proc aub::noise_decks {root} {
    set circuit [aub::noise_circuit $root]
    set operating_point $circuit
    append operating_point {.option noopiter
.control
op
print all > noise_op.txt
rusage time
.endc
.end
}
    set analyses $circuit
    append analyses {.include noise_nodeset.spice
.control
* skew of the stage-1 comparators' RC path against the sampled charge, at 10 MHz
ac lin 1 10meg 10meg
let sampled_ns = -cph(v(sampled))/(2*pi*10meg)*1e9
let comparator_ns = -cph(v(xss.vcp) - v(xss.vcn))/(2*pi*10meg)*1e9
echo "sampler_delay_ns = $&sampled_ns"
echo "comparator_delay_ns = $&comparator_ns"

noise v(sampled) vinp dec 5 100k 10g
setplot noise2
echo "sampler_noise = $&onoise_total"
noise v(r1) vinp dec 5 100k 10g
setplot noise4
echo "stage1_noise = $&onoise_total"
noise v(r2) vinp dec 5 100k 10g
setplot noise6
echo "stage2_noise = $&onoise_total"
noise v(r3) vinp dec 5 100k 10g
setplot noise8
echo "stage3_noise = $&onoise_total"
rusage time
.endc
.end
}
    return [list $operating_point $analyses]
}

# A ".nodeset" of every node voltage in ngspice's "print all" of an operating point
proc aub::write_nodeset {from to} {
    if {![file readable $from]} {
        error "no operating point in $from"
    }
    set handle [open $from r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set nodeset {}
    foreach line $lines {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value] && [string first # $name] < 0} {
            if {![string is double -strict $value]} {
                error "$from: '$line' holds no voltage"
            }
            append nodeset ".nodeset v($name)=$value\n"
        }
    }
    if {$nodeset eq {}} {
        error "$from holds no node voltage"
    }
    aub::write_file $to $nodeset
}

# Every .include of a deck and its includes inlined, with $ROOT made the project's folder,
# so the deck runs from any folder as signoff runs a plain deck
proc aub::flat_deck {path root} {
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    set text {}
    foreach line $lines {
        if {[regexp -nocase {^\.inc(lude)?\s+(\S+)\s*$} $line -> - name]} {
            set name [string map [list \$ROOT $root] [string trim $name {"'}]]
            if {[file pathtype $name] ne "absolute"} {
                set name [file join [file dirname $path] $name]
            }
            append text [aub::flat_deck $name $root]
            continue
        }
        append text [string map [list \$ROOT $root] $line] \n
    }
    return $text
}

# The project's own SPICE inlined where a deck includes it, leaving signoff's header and
# cells, so that a deck written at the start of a long bench keeps the circuit of that moment
proc aub::inline_project {root text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> name]
            && [string match $root/* $name] && ![string match $root/build/* $name]} {
            append result [aub::flat_deck $name $root]
            continue
        }
        append result $line \n
    }
    return $result
}

# ---- Runs ----

proc aub::run_ngspice {dir name} {
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on $name.sp: $message (see $name.log)"
    }
    set handle [open [file join $dir $name.log] r]
    set text [read $handle]
    close $handle
    foreach pattern {{^Error} {simulation\(s\) aborted} {[Tt]imestep too small} {doAnalyses: }} {
        if {[regexp -line $pattern $text line]} {
            error "$name.sp: $line"
        }
    }
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        error "$name.sp did not finish (no analysis time in $name.log)"
    }
    return [list $text $seconds]
}

proc aub::write_block_deck {root dir levels period} {
    aub::write_file [file join $dir blocks.sp] [aub::block_deck $root $levels $period]
}

# Blocks at DC levels from the deck that aub::write_block_deck wrote: returns the
# conversions and the run's CPU seconds
proc aub::block_run {dir levels period} {
    lassign [aub::run_ngspice $dir blocks] text seconds
    set table [aub::read_table [file join $dir blocks.txt]]
    return [list [aub::block_conversions $table $levels $period] $seconds]
}

proc aub::write_noise_decks {root dir} {
    lassign [aub::noise_decks $root] operating_point analyses
    aub::write_file [file join $dir noise_op.sp] $operating_point
    aub::write_file [file join $dir noise.sp] $analyses
}

# Noise and skew from the decks that aub::write_noise_decks wrote: returns the analyses'
# output and the CPU seconds of both runs
proc aub::noise_run {dir} {
    file delete [file join $dir noise_op.txt]
    lassign [aub::run_ngspice $dir noise_op] - op_seconds
    aub::write_nodeset [file join $dir noise_op.txt] [file join $dir noise_nodeset.spice]
    lassign [aub::run_ngspice $dir noise] text seconds
    return [list $text [expr {$op_seconds + $seconds}]]
}

proc aub::write_parameters {path parameters {seed 1}} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle [format "%s %.9g" $name $value]
    }
    puts $handle "seed $seed"
    close $handle
}

# Compiles the model once into DIR and runs it; returns the codes of samples 0 .. COUNT-1
proc aub::run_model {root dir arguments count} {
    set binary [file join $dir model.vvp]
    if {![file exists $binary]} {
        set sources [list [file join $root model aub_model.sv] [file join $root model model_run.sv] \
                         [file join $root rtl aub_correct.sv]]
        if {[catch {exec iverilog -g2012 -o $binary {*}$sources 2>@1} message]} {
            if {![file exists $binary]} {
                error "the model does not compile: $message"
            }
        }
    }
    set codes [file join $dir model_codes.txt]
    file delete $codes
    if {[catch {exec vvp -n $binary +codes=$codes {*}$arguments 2>@1} message]} {
        error "the model run failed: $message"
    }
    # vvp reports some run-time faults, such as a bad string compare, and carries on
    if {[regexp -line -nocase {^.*(error|fatal).*$} $message line]} {
        error "the model run failed: $line"
    }
    return [aub::read_codes $codes $count]
}
