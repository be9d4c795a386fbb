# Capacitance-only extraction of a drawn cell for the converter benches, fingers merged

# Magic writes every finger of a transistor as a device of its own. The converter benches
# take the fingers of each transistor back into one multi-finger device (widths and
# junction areas summed, ng the finger count), as the schematic has it, which keeps the
# PSP evaluations per amplifier at the schematic's count. Every capacitor stays as
# extracted. Run by the Makefile with CELL, GDS, PORTS and OUT in the environment.

crashbackups stop
drc off
set cell $env(CELL)
set flat build/layout/$cell.flat.spice

gds read $env(GDS)
load $cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract path build/layout
extract all
ext2spice -p build/layout -o $flat

# ---- Merge fingers ----

proc size {text} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]?)$} $text -> value unit]} {
        error "unreadable size $text"
    }
    set scale [dict create "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15]
    return [expr {$value * [dict get $scale $unit]}]
}

proc node {name} {
    return [string map {/ _ . _} $name]
}

set lines [split [string map [list "\n+" ""] [read [open $flat]]] \n]
set devices [dict create]
set order {}
set rest {}
foreach line $lines {
    if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\S+)\s+(.*)$} $line -> d g s b model params]} {
        lassign [lmap name [list $d $g $s $b] {node $name}] d g s b

        # a dummy with every terminal on one net does nothing
        if {$d eq $g && $g eq $s && $s eq $b} {
            continue
        }

        set p [dict create]
        foreach pair $params {
            lassign [split $pair =] name value
            dict set p $name $value
        }
        set w [dict get $p w]
        set l [dict get $p l]
        set key [list $model $g $b $l $w {*}[lsort [list $d $s]]]
        if {![dict exists $devices $key]} {
            lappend order $key
            dict set devices $key [dict create d $d s $s w 0 ad 0 as 0 pd 0 ps 0 ng 0]
        }
        set entry [dict get $devices $key]

        # a finger turned round gives its source area to the merged drain
        if {$d eq [dict get $entry d]} {
            set ad ad; set as as; set pd pd; set ps ps
        } else {
            set ad as; set as ad; set pd ps; set ps pd
        }
        dict set entry w [expr {[dict get $entry w] + [size $w]}]
        foreach {to from} [list ad $ad as $as pd $pd ps $ps] {
            dict set entry $to [expr {[dict get $entry $to] + [size [dict get $p $from]]}]
        }
        dict incr entry ng
        dict set devices $key $entry
    } elseif {[regexp {^(X\S+|C\S*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name a b tail]
              && ([string match C* $name] || [string match cap_cmim* $tail])} {
        set plates [list [node $a] [node $b]]
        if {[string match C* $name]} {
            set plates [lsort $plates]
        }
        lappend rest [list [string index $name 0] {*}$plates $tail]
    } elseif {[regexp {^X} $line]} {
        error "unread device line: $line"
    }
}
if {![llength $order]} {
    error "no devices in $flat"
}

set out [open $env(OUT) w]
puts $out "* $cell, extracted by Magic (capacitance only), fingers merged by layout/extract.tcl"
puts $out ".subckt $cell $env(PORTS)"
# Magic lists fingers and capacitors in an order that changes from one build to the
# next, and so would the simulator's matrix and its rounding: write both sorted.
set index 0
foreach key [lsort $order] {
    set entry [dict get $devices $key]

    # Magic books a shorted dummy's whole diffusion on one terminal; the kit recomputes
    # an area given as zero, so both terminals get half
    if {[dict get $entry d] eq [dict get $entry s]} {
        foreach {one other} {ad as pd ps} {
            set half [expr {([dict get $entry $one] + [dict get $entry $other]) / 2.0}]
            dict set entry $one $half
            dict set entry $other $half
        }
    }
    lassign $key model g b l
    puts $out [format "XM%d %s %s %s %s %s w=%.4gu l=%s ng=%d ad=%.5gp as=%.5gp pd=%.5gu ps=%.5gu pre_layout=0" \
        $index [dict get $entry d] $g [dict get $entry s] $b $model \
        [expr {[dict get $entry w] * 1e6}] $l [dict get $entry ng] \
        [expr {[dict get $entry ad] * 1e12}] [expr {[dict get $entry as] * 1e12}] \
        [expr {[dict get $entry pd] * 1e6}] [expr {[dict get $entry ps] * 1e6}]]
    incr index
}
set index 0
foreach item [lsort $rest] {
    lassign $item kind a b tail
    puts $out "$kind$index $a $b $tail"
    incr index
}
puts $out ".ends $cell"
close $out
puts "merged [llength $order] devices"
quit -noprompt
