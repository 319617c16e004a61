# ----------------------------------------------------------------------------
# ota1.tcl    layout of the folded-cascode OTA of the first integrator
# ----------------------------------------------------------------------------
#
# Run from build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#       ../../layout/ota1.tcl
# Writes ota1.mag, the generated device cells and ota1.gds into the current folder.
#
# Metal1 carries the finger columns and gate bars, Metal2 the horizontal
# straps of each row, Metal3 the vertical trunks and pins. Metal4 and above
# stay free for the level above.

# ---------------------------------------------------------------- outline ---
set width   340.0
set axis    [expr {$width / 2}]
set straps  [dict create]
set trunks  {}
set cells   [dict create]

# --------------------------------------------------------------- painting ---
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# A Metal2 strap is recorded so that trunks of its net drop vias onto it.
proc strap {net x1 y1 x2 y2} {
    global straps
    rect metal2 $x1 $y1 $x2 $y2
    dict lappend straps $net [list $x1 $y1 $x2 $y2]
}

# Metal3 trunk at x over [ylow, yhigh], with a via stack on every strap of
# its own net that it crosses. The trunk is trimmed to its vias unless an
# end is a cell edge (pins and supplies).
proc trunk {net x ylow yhigh {size 0.6} {edge {}}} {
    global straps trunks height
    set half [expr {$size / 2}]
    set bottom {}
    set top {}
    set own {}
    if {[dict exists $straps $net]} {set own [dict get $straps $net]}
    foreach s $own {
        lassign $s sx1 sy1 sx2 sy2
        if {$sx1 > $x - $half || $sx2 < $x + $half} continue
        if {$sy1 < $ylow || $sy2 > $yhigh} continue
        set inset [expr {min(0.05, ($sy2 - $sy1 - 0.2) / 2)}]
        rect via2 [expr {$x - $half + 0.05}] [expr {$sy1 + $inset}] \
            [expr {$x + $half - 0.05}] [expr {$sy2 - $inset}]
        if {$bottom eq "" || $sy1 < $bottom} {set bottom $sy1}
        if {$top eq "" || $sy2 > $top} {set top $sy2}
    }
    if {$bottom eq ""} {error "trunk $net at $x meets no strap"}
    set bottom [expr {$bottom - 0.1}]
    set top [expr {$top + 0.1}]
    if {"bottom" in $edge} {set bottom 0}
    if {"top" in $edge} {set top $height}

    # Trunks of other nets must keep clear
    foreach t $trunks {
        lassign $t other tx1 ty1 tx2 ty2
        if {$other ne $net && $tx1 < $x + $half + 0.3 && $tx2 > $x - $half - 0.3
                && $ty1 < $top + 0.3 && $ty2 > $bottom - 0.3} {
            puts stderr "trunk clash: $net at $x with $other at $tx1"
        }
    }
    lappend trunks [list $net [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
    rect metal3 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
    return [list [expr {$x - $half}] $bottom [expr {$x + $half}] $top]
}

proc pin {net box} {
    lassign $box x1 y1 x2 y2
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $net c metal3
    select area label
    port make
    select clear
}

# ---------------------------------------------------------------- devices ---
# One generated cell per parameter set, gates joined on Metal1 unless
# asked otherwise; the diffusion of a cell with its
# gate contact on top only sits 0.095 um below the cell origin.
proc device {kind w l nf xc ybot {joined 1}} {
    global cells
    set parameters [dict merge [sg13g2::${kind}_defaults] [list w $w l $l nf $nf \
        topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0 \
        conn_gates [expr {$nf > 1 && $joined}]]]
    set key [list $kind $w $l $nf $joined]
    if {![dict exists $cells $key]} {
        dict set cells $key [magic::gencell_makecell sg13g2::$kind {*}$parameters]
        load ota1
    }
    set y [expr {$ybot + $w / 2.0 + 0.095}]
    box values [snap $xc]um [snap $y]um [snap $xc]um [snap $y]um
    getcell [dict get $cells $key] child 0 0
    set pitch [expr {$l + 0.38}]
    set columns {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend columns [expr {$xc + ($i - $nf / 2.0) * $pitch}]
    }
    return $columns
}

# Straps for the source/drain nets of a finger row, one per net, with a
# via on each column of that net, and a gate bar with its strap on top.
proc fingers {ybot w columns nets gate x1 x2 {supply {}}} {
    set ytop [expr {$ybot + $w}]
    set x1 [expr {min($x1, [lindex $columns 0] - 0.3)}]
    set x2 [expr {max($x2, [lindex $columns end] + 0.3)}]
    set low [expr {$ybot + 0.12}]
    set high [expr {$ytop - 0.12}]
    set order [lsort -unique $nets]
    set count [llength $order]
    set gap 0.3
    set size [expr {min(3.0, ($high - $low - ($count - 1) * $gap) / $count)}]
    if {$size < 0.39} {
        set gap 0.24
        set size [expr {($high - $low - ($count - 1) * $gap) / $count}]
    }
    set y $high
    foreach net $order {
        set sx1 $x1
        set sx2 $x2
        if {[dict exists $supply $net]} {lassign [dict get $supply $net] sx1 sx2}
        strap $net $sx1 [expr {$y - $size}] $sx2 $y
        foreach x $columns n $nets {
            if {$n eq $net} {
                rect via1 [expr {$x - 0.1}] [expr {$y - $size + 0.01}] \
                    [expr {$x + 0.1}] [expr {$y - 0.01}]
            }
        }
        set y [expr {$y - $size - $gap}]
    }
    if {$gate ne ""} {
        set c1 [lindex $columns 0]
        set c2 [lindex $columns end]
        rect metal1 [expr {$c1 - 0.13}] [expr {$ytop + 0.14}] [expr {$c2 + 0.13}] [expr {$ytop + 0.54}]
        rect via1 $c1 [expr {$ytop + 0.24}] $c2 [expr {$ytop + 0.44}]
        strap $gate $x1 [expr {$ytop + 0.14}] $x2 [expr {$ytop + 0.54}]
    }
}

# Substrate or well tie: an HV tap stripe with its contact row, Metal1 and
# a Metal2 strap that may run past the tap to reach a supply trunk.
proc tap {type net x1 x2 y mx1 mx2} {
    if {$type eq "p"} {
        set diffusion hvpsd
        set contact hvpsc
    } else {
        set diffusion hvnsd
        set contact hvnsc
    }
    rect $diffusion $x1 $y $x2 [expr {$y + 1.0}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
    rect metal1 $x1 $y $x2 [expr {$y + 1.0}]
    rect via1 [expr {$x1 + 0.2}] [expr {$y + 0.3}] [expr {$x2 - 0.2}] [expr {$y + 0.7}]
    strap $net $mx1 $y $mx2 [expr {$y + 1.0}]
}

# A bias device on its own stretch of the row, with one Metal3 stub for
# each of its nets reaching from its straps toward the bias channel.
proc island {kind w l nf xl ybot nets gate reach rail} {
    set pitch [expr {$l + 0.38}]
    set span [expr {$nf * $pitch + 0.4}]
    set order [lsort -unique [concat $nets $gate]]
    set room [expr {max($span + 1.0, 1.2 * [llength $order] + 1.0)}]
    set xr [expr {$xl + $room}]
    set columns [device $kind $w $l $nf [expr {($xl + $xr) / 2}] $ybot]
    fingers $ybot $w $columns $nets $gate $xl $xr
    set top [expr {$ybot + $w + 0.6}]
    set x [expr {$xl + 0.6}]
    foreach net $order {
        if {$net eq [lindex $rail 0]} {
            set range [lrange $rail 1 2]
        } else {
            set range $reach
        }
        set ylow [expr {min([lindex $range 0], $ybot - 0.2)}]
        set yhigh [expr {max([lindex $range 1], $top)}]
        trunk $net $x $ylow $yhigh
        set x [expr {$x + 1.2}]
    }
    return [expr {$xr + 0.6}]
}

# ------------------------------------------------------------------ start ---
units microns
load ota1
select top cell
set full     [list 0 $width]
set inner    [list 5 [expr {$width - 5}]]
set vddrail  [dict create vdd $full]
set vssrail  [dict create vss $inner]
set corex1   [expr {$axis - 62}]
set corex2   [expr {$axis + 62}]
set tapx1    12
set tapx2    [expr {$width - 12}]

# ------------------------------------------------------------- bias, PMOS ---
# PMOS bias devices sit at the bottom in their own NWell at vdd. The
# mirror outputs MB2 and MB3 share one finger row, interdigitated.
set ntapa    2.0
set pbias    4.2
set ntapb    25.9
set channel  29.5
set ptapc    40.0
set nbias    42.2
set ptapd    53.9
set nets     {cmref vbp vbnc vbpc nbias ibias drainx speedb speed}
set chantop  [expr {$channel + [llength $nets]}]
set chanx1   [expr {$axis - 60}]
set chanx2   [expr {$axis + 148}]

# Bias channel
set y $channel
foreach net $nets {
    strap $net $chanx1 $y $chanx2 [expr {$y + 0.5}]
    set y [expr {$y + 1.0}]
}

tap n vdd [expr {$axis + 60}] [expr {$axis + 134}] $ntapa {*}$full
tap n vdd [expr {$axis + 60}] [expr {$axis + 134}] $ntapb {*}$full
rect nwell [expr {$axis + 58}] [expr {$ntapa - 1.0}] [expr {$axis + 136}] [expr {$ntapb + 2.0}]

set reach [list [expr {$pbias - 0.2}] $chantop]
set rail  [list vdd [expr {$pbias - 0.2}] [expr {$ntapb + 1.0}]]
set x [expr {$axis + 62}]
set x [island sg13_hv_pmos 20 5 10 $x $pbias \
    {nbias vdd vbp vdd cmref vdd vbp vdd cmref vdd vbnc} vbp $reach $rail]
set x [island sg13_hv_pmos 2 2 1 $x $pbias {vbpc vdd} vbpc $reach $rail]
set x [island sg13_hv_pmos 2 0.4 1 $x $pbias {speedb vdd} speed $reach $rail]
if {$x > $axis + 134} {error "PMOS bias row too long: [expr {$x - $axis}]"}

# ------------------------------------------------------------- bias, NMOS ---
# ML and MR share a diffusion, as do MB9 and MB1; every other bias device
# is a single island. Stubs run down to the channel.
tap p vss $tapx1 $tapx2 $ptapc {*}$inner
tap p vss $tapx1 $tapx2 $ptapd {*}$inner
set reach [list $channel [expr {$ptapd - 0.5}]]
set rail  [list vss $ptapc [expr {$ptapd - 0.5}]]
set x [expr {$axis - 30}]
set x [island sg13_hv_nmos 4 2 4 $x $nbias {drainx vss drainx vss ibias} ibias $reach $rail]
set x [island sg13_hv_nmos 4 2 5 $x $nbias {vbpc vss vbp vss vbp vss} ibias $reach $rail]
set x [island sg13_hv_nmos 4 2 1 $x $nbias {nbias vss} nbias $reach $rail]
set x [island sg13_hv_nmos 4 0.45 1 $x $nbias {ibias drainx} speedb $reach $rail]
set x [island sg13_hv_nmos 1 0.45 1 $x $nbias {speedb vss} speed $reach $rail]
set x [island sg13_hv_nmos 1 4 1 $x $nbias {vbnc vss} vbnc $reach $rail]
set x [island sg13_hv_nmos 10 10 4 $x $nbias {cmref vss cmref vss cmref} cmref $reach $rail]
if {$x > $axis + 134} {error "NMOS bias row too long: [expr {$x - $axis}]"}

# ------------------------------------------------------------ NMOS core ---
# Folding sources, CMFB devices and cascodes. Drain columns alternate
# between the P half (foldp, outp) and the N half from the left, so each
# pair sees the same gradient.
set mn   56.1
set ptape 84.05
set mf   86.25
set ptapf 94.7
set mc   96.9
set ptapg 108.6

proc alternate {nf even odd other} {
    set nets {}
    for {set i 0} {$i <= $nf} {incr i} {
        if {$i % 2} {
            lappend nets $other
        } elseif {($i / 2) % 2} {
            lappend nets $odd
        } else {
            lappend nets $even
        }
    }
    return $nets
}

set columns [device sg13_hv_nmos 26.25 10 30 $axis $mn]
fingers $mn 26.25 $columns [alternate 30 foldp foldn vss] cmref $corex1 $corex2 $vssrail
tap p vss $tapx1 $tapx2 $ptape {*}$inner

set columns [device sg13_hv_nmos 6.75 6 10 $axis $mf]
fingers $mf 6.75 $columns [alternate 10 foldp foldn vss] cmctl $corex1 $corex2 $vssrail
tap p vss $tapx1 $tapx2 $ptapf {*}$inner

# Cascodes share no terminal, so each pair of fingers is its own island,
# placed B A B A A B A B about the axis (B is MC2 on the P half).
set columns {}
set nets {}
foreach side {p n p n n p n p} k {0 1 2 3 4 5 6 7} {
    set x [expr {$axis + ($k - 3.5) * 4.5}]
    lappend columns {*}[device sg13_hv_nmos 10 1 2 $x $mc]
    lappend nets out$side fold$side out$side
}
fingers $mc 10 $columns $nets vbnc $corex1 $corex2
tap p vss $tapx1 $tapx2 $ptapg {*}$inner

# ------------------------------------------------------------ PMOS core ---
# Cascodes MP3/MP4 as ten islands alternating from the P half, then the
# sources MP1/MP2 interdigitated and the tail source in one NWell at vdd.
set ntaph 112.6
set mp34  114.8
set ntapi 125.5
set mp    127.7
set ntapj 154.4
set mt    156.6
set ntapk 183.3
rect nwell 10 [expr {$ntaph - 1.0}] [expr {$width - 10}] [expr {$ntapk + 2.0}]
foreach y [list $ntaph $ntapi $ntapj $ntapk] {
    tap n vdd $tapx1 $tapx2 $y {*}$full
}

set columns {}
set nets {}
for {set k 0} {$k < 10} {incr k} {
    set side [expr {$k % 2 ? "n" : "p"}]
    set x [expr {$axis + ($k - 4.5) * 3.2}]
    lappend columns {*}[device sg13_hv_pmos 9 0.4 2 $x $mp34]
    lappend nets out$side source$side out$side
}
fingers $mp34 9 $columns $nets vbpc $corex1 $corex2

set columns [device sg13_hv_pmos 25 5 36 $axis $mp]
fingers $mp 25 $columns [alternate 36 sourcep sourcen vdd] vbp $corex1 $corex2 $vddrail

set columns [device sg13_hv_pmos 25 5 36 $axis $mt]
fingers $mt 25 $columns [alternate 36 tail tail vdd] vbp $corex1 $corex2 $vddrail

# -------------------------------------------------------------- input pair ---
# M1 and M2 as one row of 256 fingers in their own NWell at tail, in ABBA
# groups of eight fingers (A is M2, gate inn), with a shorted dummy finger
# at each end. Sources are shared, so the row is one diffusion; gates are
# split into runs, inn taken up on a low Metal2 line and inp on a high one.
set ntapl 189.3
set pair  191.5
set ntapm 219.8
set height [expr {$ntapm + 4.0}]
set pairx1 [expr {$axis - 113}]
set pairx2 [expr {$axis + 113}]
rect nwell [expr {$axis - 115}] [expr {$ntapl - 1.0}] [expr {$axis + 115}] [expr {$ntapm + 2.0}]
tap n tail $pairx1 $pairx2 $ntapl $pairx1 $pairx2
tap n tail $pairx1 $pairx2 $ntapm $pairx1 $pairx2

set count 258
set columns [device sg13_hv_pmos 25 0.45 $count $axis $pair 0]
set nets {}
for {set i 0} {$i <= $count} {incr i} {
    if {$i % 2 || $i == 0 || $i == $count} {
        lappend nets tail
    } elseif {(($i - 2) / 8) % 4 in {0 3}} {
        lappend nets foldp
    } else {
        lappend nets foldn
    }
}
fingers $pair 25 $columns $nets "" $corex1 $corex2

set top [expr {$pair + 25}]
proc finger {index} {
    global columns
    return [expr {([lindex $columns $index] + [lindex $columns [expr {$index + 1}]]) / 2}]
}

# Gate runs
set start 1
for {set f 1} {$f <= 256} {incr f} {
    set drain [expr {$f % 2 ? $f + 1 : $f}]
    set gate [expr {[lindex $nets $drain] eq "foldp" ? "inn" : "inp"}]
    set next ""
    if {$f < 256} {
        set drain [expr {($f + 1) % 2 ? $f + 2 : $f + 1}]
        set next [expr {[lindex $nets $drain] eq "foldp" ? "inn" : "inp"}]
    }
    if {$next eq $gate} continue
    set x1 [expr {[finger $start] - 0.205}]
    set x2 [expr {[finger $f] + 0.205}]
    if {$gate eq "inn"} {
        rect metal1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 0.9}]
        rect via1 [expr {$x1 + 0.1}] [expr {$top + 0.5}] [expr {$x2 - 0.1}] [expr {$top + 0.8}]
    } else {
        rect metal1 $x1 [expr {$top + 0.14}] $x2 [expr {$top + 2.1}]
        rect via1 [expr {$x1 + 0.1}] [expr {$top + 1.5}] [expr {$x2 - 0.1}] [expr {$top + 1.9}]
    }
    set start [expr {$f + 1}]
}
strap inn [expr {$axis - 108}] [expr {$top + 0.4}] [expr {$axis + 108}] [expr {$top + 0.9}]
strap inp [expr {$axis - 108}] [expr {$top + 1.3}] [expr {$axis + 108}] [expr {$top + 2.1}]

# Dummy gates tie to the outer source columns
foreach {index column} [list 0 0 [expr {$count - 1}] $count] {
    set xc [lindex $columns $column]
    set xg [finger $index]
    rect metal1 [expr {$xc - 0.13}] [expr {$top - 0.5}] [expr {$xc + 0.13}] [expr {$top + 0.3}]
    rect metal1 [expr {min($xc - 0.13, $xg - 0.205)}] [expr {$top + 0.14}] \
        [expr {max($xc + 0.13, $xg + 0.205)}] [expr {$top + 0.3}]
}

# ---------------------------------------------------------------- trunks ---
# Mirror pairs about the axis, P half on the left
foreach {net offset} {foldp -21 foldn 21} {
    trunk $net [expr {$axis + $offset}] $mn $top
}
foreach {net offset} {sourcep -27 sourcen 27} {
    trunk $net [expr {$axis + $offset}] $mp34 [expr {$mp + 26}]
}
foreach offset {-33 33} {
    trunk tail [expr {$axis + $offset}] $mt [expr {$ntapm + 1.0}]
}
trunk vbp [expr {$axis + 51}] $mp [expr {$mt + 26}]
trunk vbp [expr {$axis - 51}] $channel [expr {$mt + 26}]
trunk vbnc [expr {$axis - 45}] $channel [expr {$mc + 11}]
trunk vbpc [expr {$axis - 39}] $channel [expr {$mp34 + 10}]
trunk cmref [expr {$axis - 57}] $channel [expr {$mn + 27}]

# Pins on the top edge, left to right
set pins {}
foreach {net offset bottom} [list outp -15 $mc inn -9 $top cmctl -3 $mf \
        cmref 3 $mn inp 9 $top outn 15 $mc] {
    set box [trunk $net [expr {$axis + $offset}] $bottom $height 0.6 top]
    lset box 1 [expr {$height - 2.0}]
    pin $net $box
}

# Pins on the bottom edge
foreach {net offset} {ibias 136 nbias 140 speed 144} {
    set box [trunk $net [expr {$axis + $offset}] 0 $chantop 0.6 bottom]
    lset box 3 2.0
    pin $net $box
}

# Supplies reach both edges on each side
foreach {net x1} [list vdd 0 vss 6 vss [expr {$width - 10}] vdd [expr {$width - 4}]] {
    set box [trunk $net [expr {$x1 + 2}] 0 $height 4.0 {bottom top}]
    if {$x1 < $axis} {pin $net $box}
}

# ------------------------------------------------------------------ write ---
select top cell
writeall force
gds write ota1.gds
quit -noprompt
