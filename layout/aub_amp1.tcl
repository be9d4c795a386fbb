# aub_amp1 with its aub_fsw join switches and CMFB capacitors, drawn with the kit's generators

namespace path {::tcl::mathop ::tcl::mathfunc}
file mkdir build/layout
box values 0 0 0 0

# Every device sits in a row inside its own guard ring, gate contact on one side and
# source/drain columns on the other. Each row wires into the channel beside it on metal3
# tracks (one per net), and nets that meet more than one track, or leave the cell, get a
# metal4 spine. Metal2 stubs of the row below end on the lower tracks of a channel and
# those of the row above on the upper ones, so stubs of two rows never meet.
set track 0.42
set spine_pitch 0.45
set margin 0.4
set min_channel 2.0

proc snap {value} { return [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum [min $x0 $x1]] [format %.3fum [min $y0 $y1]] \
        [format %.3fum [max $x0 $x1]] [format %.3fum [max $y0 $y1]]
    paint $layer
}

proc via {kind x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    box values [format %.3fum [- $x $h]] [format %.3fum [- $y $h]] \
        [format %.3fum [+ $x $h]] [format %.3fum [+ $y $h]]
    set units [units]
    units internal
    sg13g2::${kind}_draw
    units {*}$units
}

proc tag {net x y layer {port -1}} {
    box values [format %.3fum [- $x 0.1]] [format %.3fum [- $y 0.1]] \
        [format %.3fum [+ $x 0.1]] [format %.3fum [+ $y 0.1]]
    label $net c $layer
    if {$port >= 0} {
        port make $port
    }
}

proc measure {cell layers} {
    load $cell
    select top cell
    select area $layers
    return [select bbox]
}

# ---- Devices ----

# A MOS device: its generator cell, box, pins and well class. A pin is net, x and y from
# the cell origin, layer, the side whose channel it wires into, and any extra shape.
proc mos {name type w l nf d g s b flip} {
    global cache
    set key [list $type $w $l $nf $flip]
    if {![info exists cache($key)]} {
        # The generator leaves 0.22 um of pSD past the gate on the side without a gate
        # contact (pSD.i and pSD.j need 0.30), and on short gates puts the poly contact
        # within M1.b and V1.b of the diffusion contacts: move the ring and contact out.
        # Vias on wide columns stop short of the gate bar, which they would pass within M2.b.
        set anchor [expr {$w < 0.8 ? 100 : ($flip ? "-60" : "+60")}]
        # The generator centres the width on a 0.01 um grid: a width on the 0.005 grid is
        # drawn 0.005 wider, and that strip of diffusion is cut off the side away from the gate contact.
        set wg [expr {ceil($w * 100 - 1e-6) / 100.0}]
        set cell [magic::gencell_makecell sg13g2::$type w $wg l $l nf $nf guard 1 \
                      conn_gates 1 topc [expr {1 - $flip}] botc $flip \
                      diff_gate_space 0.17 gate_to_polycont 0.36 viasrc $anchor viadrn $anchor]
        set layers [expr {$type eq "sg13_lv_pmos" ? "pdiff,pdc" : "ndiff,ndc"}]
        set diff [measure $cell $layers]
        if {$wg - $w > 0.001} {
            lassign $diff dx0 dy0 dx1 dy1
            set ycut [expr {$flip ? $dy1 - ($wg - $w) : $dy0 + ($wg - $w)}]
            box values [format %.3fum $dx0] [format %.3fum [expr {$flip ? $ycut : $dy0}]] \
                [format %.3fum $dx1] [format %.3fum [expr {$flip ? $dy1 : $ycut}]]
            erase [lindex [split $layers ,] 0]
            erase [lindex [split $layers ,] 1]
            set diff [measure $cell $layers]
        }
        set gate [measure $cell pc]
        set ring [measure $cell m1]
        load $cell
        select top cell
        set cache($key) [list $cell [box values] $diff $gate $ring]
    }
    lassign $cache($key) cell bbox diff gate ring
    lassign $diff dx0 dy0 dx1 dy1
    lassign $ring rx0 ry0 rx1 ry1
    set sd [expr {$flip ? "up" : "down"}]
    set gs [expr {$flip ? "down" : "up"}]

    set pins {}
    set yc [snap [/ [+ $dy0 $dy1] 2.0]]
    set colpitch [/ [- $dx1 $dx0 0.3] $nf]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend pins [list [expr {$i % 2 ? $s : $d}] [snap [+ $dx0 0.15 [* $i $colpitch]]] $yc m2 $sd \
                          [expr {$w < 0.8 ? "m1" : ""}]]
    }
    # The via tabs on a multi-finger gate bar leave notches beside the stub: fill them.
    lassign $gate gx0 gy0 gx1 gy1
    set half [snap [+ [/ [- $gx1 $gx0] 2.0] 0.11]]
    set bar [expr {$nf > 1 ? [list bar [- $half] $half] : ""}]
    lappend pins [list $g [snap [/ [+ $gx0 $gx1] 2.0]] [snap [/ [+ $gy0 $gy1] 2.0]] m2 $gs $bar]
    set ybulk [expr {$flip ? $ry1 - 0.08 : $ry0 + 0.08}]
    lappend pins [list $b [+ $rx0 0.08] $ybulk m2 $sd via1]
    set class [expr {$type eq "sg13_lv_pmos" ? "nwell:$b" : "sub"}]
    return [list $name $cell $bbox $pins $class]
}

# A row of MIM capacitors sharing one bottom plate, top plates brought out on TopMetal1.
# Pins face the channel on side; a metal4 shield on the given net may lie under the plates.
proc caps {name side plate shield args} {
    set size [lindex $args 0 1]
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $size l $size]
    load $cell
    select top cell
    lassign [box values] cx0 cy0 cx1 cy1
    set half [/ [- $cx1 $cx0] 2.0]
    set pitch [snap [+ [* 2 $half] 0.2]]
    set dir [expr {$side eq "up" ? 1 : -1}]

    cellname create $name
    load $name
    set count [llength $args]
    set pins {}
    set x0 [snap [- [* -0.5 $pitch [- $count 1]] $half]]
    set x1 [- $x0]
    rect m5 $x0 [- $half] $x1 $half
    set edge [* $dir $half]
    set pad [+ $edge [* $dir 0.8]]
    set drop [+ $pad [* $dir 0.65]]
    set i 0
    foreach cap $args {
        set x [snap [* $pitch [- $i [/ [- $count 1] 2.0]]]]
        box values [format %.3fum $x] 0 [format %.3fum $x] 0
        getcell $cell child 0 0 parent [format %.3fum $x] 0
        identify [lindex $cap 0]
        rect m6 [- $x 0.82] [- $edge [* $dir 2.2]] [+ $x 0.82] [+ $pad [* $dir 0.82]]
        rect m5 [- $x 0.31] [- $pad [* $dir 0.31]] [+ $x 0.31] [+ $drop [* $dir 0.25]]
        via via5 $x $pad 0.62
        via via4 $x $drop
        lappend pins [list [lindex $cap 2] $x $drop m4 $side]
        incr i
    }
    set xp [expr {$count % 2 ? $pitch / 2.0 : 0}]
    rect m5 [- $xp 0.31] $edge [+ $xp 0.31] [+ $drop [* $dir 0.25]]
    via via4 $xp $drop
    lappend pins [list $plate $xp $drop m4 $side]
    if {$shield ne ""} {
        rect m4 $x0 [- $half] $x1 $half
        set xs [snap [- $xp $pitch]]
        rect m4 [- $xs 0.1] $edge [+ $xs 0.1] $drop
        lappend pins [list $shield $xs $drop m4 $side]
    }
    select top cell
    return [list $name $name [box values] $pins other]
}

# ---- Rows, channels, spines ----

# The first net of another name whose metal4 comes nearer than a spine pitch
proc clash {reserved net x y0 y1} {
    global spine_pitch
    foreach used $reserved {
        lassign $used ux uy0 uy1 unet
        if {$unet ne $net && abs($ux - $x) < $spine_pitch - 0.001 && $uy0 < $y1 + 0.3 && $uy1 > $y0 - 0.3} {
            return $unet
        }
    }
    return ""
}

# rows: bottom to top, each a list of devices (from mos, caps or a built cell).
# spines: net -> x for spines placed by hand; matched: groups of nets whose spines are
# drawn over the same length. ports: nets labelled as ports, in order; with exit set,
# their spines run on to the top edge, where the cell above joins them.
proc build {cell rows spines matched ports {exit 0}} {
    global track spine_pitch margin min_channel

    # x: each row centred on x = 0
    set placed {}
    foreach row $rows {
        set cursor 0
        set items {}
        set last ""
        foreach dev $row {
            lassign $dev name devcell bbox pins class
            if {$last ne ""} {
                if {$last eq $class} {
                    set cursor [+ $cursor [expr {$class eq "other" ? 1.0 : 0}]]
                } elseif {[string match nwell* $last] && [string match nwell* $class]} {
                    set cursor [+ $cursor 2.0]
                } else {
                    set cursor [+ $cursor 1.0]
                }
            }
            set x [- $cursor [lindex $bbox 0]]
            lappend items [list $x $dev]
            set cursor [+ $x [lindex $bbox 2]]
            set last $class
        }
        set shift [snap [/ $cursor 2.0]]
        set row_items {}
        foreach item $items {
            lappend row_items [list [snap [- [lindex $item 0] $shift]] [lindex $item 1]]
        }
        lappend placed $row_items
    }

    # tracks: channel c holds the up-side pins of row c-1 below those of the down side of row c
    set nrows [llength $rows]
    set groups {}
    for {set c 0} {$c <= $nrows} {incr c} {
        set lower {}
        set upper {}
        if {$c > 0} {
            foreach item [lindex $placed [- $c 1]] {
                foreach pin [lindex $item 1 3] {
                    if {[lindex $pin 4] eq "up" && [lsearch -exact $lower [lindex $pin 0]] < 0} {
                        lappend lower [lindex $pin 0]
                    }
                }
            }
        }
        if {$c < $nrows} {
            foreach item [lindex $placed $c] {
                foreach pin [lindex $item 1 3] {
                    if {[lindex $pin 4] eq "down" && [lsearch -exact $upper [lindex $pin 0]] < 0} {
                        lappend upper [lindex $pin 0]
                    }
                }
            }
        }
        lappend groups [list $lower $upper]
    }

    # y: rows and channels from the bottom
    set y 0
    set rowy {}
    set tracky [dict create]
    for {set c 0} {$c <= $nrows} {incr c} {
        lassign [lindex $groups $c] lower upper
        set start $y
        set t [+ $y $margin]
        foreach net $lower {
            dict set tracky $c,up,$net $t
            set t [+ $t $track]
        }
        if {[llength $lower] && [llength $upper]} {
            set t [+ $t $track]
        }
        foreach net $upper {
            dict set tracky $c,down,$net $t
            set t [+ $t $track]
        }
        set y [max [+ $t [- $margin $track]] [+ $start $min_channel]]
        if {$c == $nrows} {
            break
        }
        set bottom 1e9
        set top -1e9
        foreach item [lindex $placed $c] {
            set bottom [min $bottom [lindex $item 1 2 1]]
            set top [max $top [lindex $item 1 2 3]]
        }
        set origin [snap [- $y $bottom]]
        lappend rowy $origin
        set y [+ $origin $top]
    }

    # every connection: net, x, y of the pin, track y, layer, extra via
    set links {}
    set reserved {}
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item [lindex $placed $r] {
            lassign $item x dev
            foreach pin [lindex $dev 3] {
                lassign $pin net px py layer side extra
                set c [expr {$side eq "up" ? $r + 1 : $r}]
                set ty [dict get $tracky $c,$side,$net]
                set px [snap [+ $x $px]]
                set py [snap [+ [lindex $rowy $r] $py]]
                lappend links [list $net $px $py $ty $layer $extra $c,$side]
                if {$layer eq "m4"} {
                    lappend reserved [list $px [min $py $ty] [max $py $ty] $net]
                }
            }
        }
    }

    # spines: nets on more than one track, and ports
    set tracks [dict create]
    foreach link $links {
        lassign $link net px py ty layer extra key
        dict lappend tracks $net $key
    }
    set range [dict create]
    foreach net [dict keys $tracks] {
        set keys [lsort -unique [dict get $tracks $net]]
        if {[llength $keys] < 2 && [lsearch -exact $ports $net] < 0 && ![dict exists $spines $net]} {
            continue
        }
        set ys {}
        set xs {}
        foreach link $links {
            if {[lindex $link 0] eq $net} {
                lappend ys [lindex $link 3]
                lappend xs [lindex $link 1]
            }
        }
        set y0 [- [min {*}$ys] 0.3]
        set y1 [max [+ [max {*}$ys] 0.3] [+ $y0 1.0]]
        if {$exit && [lsearch -exact $ports $net] >= 0} {
            set y1 $y
        }
        dict set range $net [list $y0 $y1 [/ [+ {*}$xs] [llength $xs]]]
    }
    foreach group $matched {
        set y0 1e9
        set y1 -1e9
        foreach net $group {
            set y0 [min $y0 [lindex [dict get $range $net] 0]]
            set y1 [max $y1 [lindex [dict get $range $net] 1]]
        }
        foreach net $group {
            dict set range $net [lreplace [dict get $range $net] 0 1 $y0 $y1]
        }
    }

    # spines placed by hand first, then each of the rest on the nearest free place
    set spine_x [dict create]
    dict for {net x} $spines {
        lassign [dict get $range $net] y0 y1
        if {[set other [clash $reserved $net $x $y0 $y1]] ne ""} {
            error "the spine of $net at $x meets $other"
        }
        lappend reserved [list $x $y0 $y1 $net]
        dict set spine_x $net [list $x $y0 $y1]
    }
    dict for {net where} $range {
        if {[dict exists $spine_x $net]} {
            continue
        }
        lassign $where y0 y1 want
        set x ""
        for {set k 0} {$x eq ""} {incr k} {
            foreach try [list [+ $want [* $k $spine_pitch]] [- $want [* $k $spine_pitch]]] {
                set try [snap [* $spine_pitch [round [/ $try $spine_pitch]]]]
                if {[clash $reserved $net $try $y0 $y1] eq ""} {
                    set x $try
                    break
                }
            }
        }
        lappend reserved [list $x $y0 $y1 $net]
        dict set spine_x $net [list $x $y0 $y1]
    }

    # drawing
    cellname create $cell
    load $cell
    for {set r 0} {$r < $nrows} {incr r} {
        foreach item [lindex $placed $r] {
            lassign $item x dev
            set name [lindex $dev 0]
            box values 0 0 0 0
            getcell [lindex $dev 1] child 0 0 parent [format %.3fum $x] [format %.3fum [lindex $rowy $r]]
            identify $name
        }
    }
    set span [dict create]
    foreach link $links {
        lassign $link net px py ty layer extra key
        rect $layer [- $px 0.1] $py [+ $px 0.1] $ty
        # narrow columns: their Metal1 alone is under M1.d
        if {$extra eq "m1"} {
            rect m1 [- $px 0.15] [- $py 0.16] [+ $px 0.15] [+ $py 0.16]
        } elseif {[lindex $extra 0] eq "bar"} {
            rect m2 [+ $px [lindex $extra 1]] [- $py 0.145] [+ $px [lindex $extra 2]] [+ $py 0.145]
        } elseif {$extra ne ""} {
            via $extra $px $py
        }
        dict lappend span $key,$ty,$net $px
    }
    dict for {id xs} $span {
        lassign [split $id ,] c side ty net
        if {[dict exists $spine_x $net]} {
            lappend xs [lindex [dict get $spine_x $net] 0]
        }
        set x0 [- [min {*}$xs] 0.145]
        set x1 [+ [max {*}$xs] 0.145]
        if {$x1 - $x0 < 1.0} {
            set x1 [+ $x0 1.0]
        }
        rect m3 $x0 [- $ty 0.1] $x1 [+ $ty 0.1]
    }
    dict for {net spine} $spine_x {
        lassign $spine x y0 y1
        rect m4 [- $x 0.1] $y0 [+ $x 0.1] $y1
    }
    foreach link $links {
        lassign $link net px py ty layer extra key
        via [expr {$layer eq "m4" ? "via3" : "via2"}] $px $ty
    }
    dict for {id xs} $span {
        lassign [split $id ,] c side ty net
        if {[dict exists $spine_x $net]} {
            via via3 [lindex [dict get $spine_x $net] 0] $ty
        }
    }
    set index 1
    foreach net $ports {
        lassign [dict get $spine_x $net] x y0 y1
        tag $net $x [snap [/ [+ $y0 $y1] 2.0]] m4 $index
        incr index
    }
    select top cell
    return $spine_x
}

# ---- aub_fsw ----

set n sg13_lv_nmos
set p sg13_lv_pmos
set rows {}
lappend rows [list [caps boost_caps up BOT "" {XCboost 8 TOP}]]
lappend rows [list \
    [mos XMmain $n 2.5 0.13 2 A G B VSS 1] \
    [mos XMtrack $n 1 0.13 1 A G BOT VSS 1] \
    [mos XMfollow $n 0.2 0.13 1 X G BOT VSS 1] \
    [mos XMpull $n 0.5 0.13 1 X CK BOT VSS 1] \
    [mos XMreset $n 0.3 0.3 1 BOT CKB VSS VSS 1] \
    [mos XMclk $n 1 0.13 1 CK X G VSS 1]]
lappend rows [list \
    [mos XMcharge $p 0.5 0.13 1 TOP G VDD TOP 0] \
    [mos XMgate $p 1 0.13 1 G X TOP TOP 0] \
    [mos XMlift $p 0.6 0.13 1 X CK VDD VDD 0]]
set fsw_spines [build aub_fsw $rows {} {} {VDD VSS CK CKB A B} 1]
lassign [dict get $fsw_spines G] x y0 y1
tag G $x [snap [/ [+ $y0 $y1] 2.0]] m4

# Ports leave aub_fsw upwards on their spines, to the channel above it.
proc fsw {name ports} {
    global fsw_spines
    load aub_fsw
    select top cell
    set bbox [box values]
    set pins {}
    foreach port {VDD VSS CK CKB A B} net $ports {
        lassign [dict get $fsw_spines $port] x y0 y1
        lappend pins [list $net $x $y1 m4 up]
    }
    return [list $name aub_fsw $bbox $pins other]
}

# ---- aub_amp1 ----

proc half {h a flip} {
    global n p
    return [list \
        [mos XMPS$h $p 2 0.13 2 X$h ENB VDD VDD $flip] \
        [mos XMPA$h $p 0.375 0.25 2 W$h VFBG X$h VDD $flip] \
        [mos XMPB$h $p 0.75 0.25 6 O$h VFBG W$h VDD $flip] \
        [mos XMN$h $n 2 0.5 4 O$h $a Y$h VSS $flip] \
        [mos XMB$h $n 0.4 0.5 4 Y$h $a Z$h VSS $flip] \
        [mos XMNS$h $n 2 0.13 1 Z$h EN VSS VSS $flip]]
}

# input pair: two rows, common centroid, a dummy at each end. The first net of a device
# goes on its outer columns, so the pair, loads and tail give them to T, VSS and VDD and
# keep AP, AN and T on the inner ones, with less junction and less side coupling.
proc pair {row order} {
    global p
    set devices [list [mos XDP${row}0 $p 3.5 0.25 1 T T T T 0]]
    set i 0
    foreach side $order {
        set out [expr {$side == 1 ? "AP" : "AN"}]
        set in [expr {$side == 1 ? "INP" : "INN"}]
        lappend devices [mos XM$side$row$i $p 3.5 0.25 6 T $in $out T 0]
        incr i
    }
    lappend devices [mos XDP${row}1 $p 3.5 0.25 1 T T T T 0]
    return $devices
}

# Wider tracks cut the coupling of AP, AN and T along the channels by about 6 fF each.
set track 0.63
set rows {}
lappend rows [list [fsw XJP {VDD VSS EN ENB OFP OSP}] [fsw XJN {VDD VSS EN ENB OFN OSN}]]

# output halves, P and N interleaved, alternate rows mirrored so two rows share a channel
foreach {h a flip} {FP AP 0 FN AN 1 SN AN 0 SP AP 1} {
    lappend rows [half $h $a $flip]
}

# The cross-coupled pair outside the diode loads puts the VSS track beside AP in one
# channel and beside AN in the other.
lappend rows [list \
    [mos XDL0 $n 1.8 0.6 1 VSS VSS VSS VSS 0] \
    [mos XMX1 $n 1.7 0.6 6 VSS AN AP VSS 0] \
    [mos XMD1 $n 1.8 0.6 6 VSS AP AP VSS 0] \
    [mos XMD2 $n 1.8 0.6 6 VSS AN AN VSS 0] \
    [mos XMX2 $n 1.7 0.6 6 VSS AP AN VSS 0] \
    [mos XDL1 $n 1.8 0.6 1 VSS VSS VSS VSS 0]]
lappend rows [pair B {2 1 1 2}]
lappend rows [pair A {1 2 2 1}]

# the NMOS half of the VCB reset and its dummy, the tail, and the PMOS reset switch and
# its dummy with the kick capacitor (top plate VFB, bottom plate ENB) between them, wired
# up into the channel of VFB, EN and ENB
lappend rows [list \
    [mos XMCE $n 0.5 0.13 1 VFB EN VFB VSS 0] \
    [mos XMCN $n 1 0.13 1 VFB ENB VCB VSS 0] \
    [mos XMT $p 6 0.5 12 VDD IB T VDD 0] \
    [mos XMCB $p 2 0.5 1 VFB EN VCB VCB 0] \
    [caps kick_cap up ENB "" {XCKICK 1.915 VFB}] \
    [mos XMCD $p 1 0.5 1 VFB ENB VFB VCB 0]]

# CMFB capacitors over a VSS shield, P and N common centroid
lappend rows [list [caps cmfb_caps down VFB VSS {XCFP 5.89 OFP} {XCFN 5.89 OFN} {XCSN 5.89 OSN} {XCSP 5.89 OSP}]]

set ports {VDD VSS INP INN OFP OFN OSP OSN EN ENB VCB IB VFB VFBG}
# AP and AN mirrored about the centre and drawn over the same length, EN and ENB at
# the same coupling to VFB (ENB lies 0.115 um farther out, for the wiring of the kick
# capacitor), each output under its capacitor. VSS keeps clear of AP, AN and T, and VDD
# lies on XJP's VDD exit.
set spines {AP -0.9 AN 0.9 INP -1.35 INN 1.35 T 0 VSS -5.85 VDD -7.32 VFB 7.045 EN 6.545 ENB 7.66
    OFP -10.935 OFN -3.645 OSN 3.645 OSP 10.935}
build aub_amp1 $rows $spines {{AP AN} {INP INN} {EN ENB}} $ports

gds write build/layout/aub_amp1.gds

# aub_fsw is a drawn cell of its own too, for the stages' switches
load aub_fsw
gds write build/layout/aub_fsw.gds
quit -noprompt
