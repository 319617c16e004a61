# ----------------------------------------------------------------------------
# integ1_network.tcl    first integrator capacitor array and switches
# ----------------------------------------------------------------------------

# Run from build/layout with magic -dnull -noconsole and the kit's magicrc;
# the cells and integ1_network.gds are written there.

# A cell left on disk by an earlier run would be loaded instead of drawn.
foreach stale [glob -nocomplain integ1_network.mag cap_cmim_*.mag sg13_hv_*.mag] {
    file delete $stale
}

units microns
load integ1_network
snap internal

# ------------------------------------------------------------- dimensions ---
set unit      19.4   ;# Metal5 outline of one 18.2 um cap_cmim
set gap       2.0    ;# between plates of one block
set outer_gap 5.0    ;# channel for the Cs1 plates (topp over bottomp)
set centre_gap 12.2  ;# channel for the Ci1 plates (vgp over outp) and a vss shield
set pitch     [expr {$unit + $gap}]

set track_pitch 1.4  ;# Metal4 signal tracks under the switches
set phase_pitch 1.0  ;# Metal2 phase tracks above the switches
set y_track0  2.5
set signal_nets {vgp outp vcm inp refp refn bottomp topp cmctl cmref rp_o rp_c}
set phase_nets  {p1 p1b p1e p2 p2e dp dpb dn dnb}
set left_phases {p1 p1b p1e p2 p2e dp dpb}

set y_dev   [expr {$y_track0 + [llength $signal_nets] * $track_pitch + 4.5}]
set y_vss   [expr {$y_dev - 3.2}]
set y_vdd   [expr {$y_dev + 8.0}]
set y_phase [expr {$y_dev + 23.0}]
set y_array [expr {$y_phase + [llength $phase_nets] * $phase_pitch + 3.0}]

# Generated footprints (FIXED_BBOX width and height) and the well margin
# around them, read once from the generators for these sizes.
array set footprint {
    tgate_n  {2.68 3.18 0.46}
    tgate_p  {2.58 5.18 0.77}
    nswitch  {2.68 3.18 0.46}
    nswitch8 {4.34 3.18 0.46}
    small_n  {1.85 1.78 0.46}
    small_p  {1.80 2.38 0.77}
}

# ----------------------------------------------------------------- paint ---
proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack between two routing layers at one point
proc stack {x y from to} {
    set order {m1 m2 m3 m4 m5 m6}
    set cuts  {via1 via2 via3 via4 via5}
    set lower [lsearch $order $from]
    set upper [lsearch $order $to]
    for {set level $lower} {$level < $upper} {incr level} {
        set cut [lindex $cuts $level]
        if {$cut eq "via5"} {
            # TopVia1 needs 0.42 um of TopMetal1 around it and a 1.64 um pad
            square m5   $x $y 0.82
            square m6   $x $y 1.64
            square via5 $x $y 0.62
        } else {
            square [lindex $order $level] $x $y 0.5
            square [lindex $order $level+1] $x $y 0.5
            square $cut $x $y 0.4
        }
    }
}

proc vline {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hline {layer y x1 x2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------ connections ---
# Terminals are collected while placing, then joined to their tracks
set drops {}
set rises {}

proc track_y {net} {
    global signal_nets y_track0 track_pitch partner
    if {[dict exists $partner $net]} {set net [dict get $partner $net]}
    set index [lsearch $signal_nets $net]
    if {$index < 0} {error "no track for $net"}
    return [expr {$y_track0 + ([llength $signal_nets] - 1 - $index) * $track_pitch}]
}

proc phase_y {net} {
    global phase_nets y_phase phase_pitch
    return [expr {$y_phase + 0.5 + [lsearch $phase_nets $net] * $phase_pitch}]
}

# ---------------------------------------------------------------- switch ---
# One generated MOS in its own ring, placed by the lower-left corner of its
# FIXED_BBOX. Gate vias are left out because the generator puts the gate
# Metal2 0.15 um from the diffusion Metal2 of these devices, so the ring is
# drawn without top metal and the gate leaves upwards in Metal1. Drains
# (even diffusions) join in Metal4 and sources in Metal3 below the ring.
proc mos {name kind type w l nf x gate drain source} {
    global footprint y_dev y_vss y_vdd drops rises
    lassign $footprint($kind) width height margin
    box $x $y_dev $x $y_dev
    magic::gencell sg13g2::sg13_hv_$type $name {*}[dict merge [sg13g2::sg13_hv_${type}_defaults] \
        [list w $w l $l nf $nf guard 1 gtc 0 full_metal 0 conn_gates 1 viagate 0]]
    set cx [expr {$x + $width / 2.0}]
    set cy [expr {$y_dev + $height / 2.0}]
    set top [expr {$y_dev + $height}]
    set finger [expr {$l + 0.38}]

    set y_gate [expr {$top + 0.6}]
    vline m1 $cx [expr {$cy + $w / 2.0 + 0.18}] $y_gate 0.3
    stack $cx $y_gate m1 m3
    lappend rises [list $gate $cx $y_gate]

    set y_join   [expr {$y_dev - 1.0}]
    set y_bridge [expr {$y_dev - 1.8}]
    set sources {}
    for {set k 0} {$k <= $nf} {incr k} {
        set bx [expr {$cx + ($k - $nf / 2.0) * $finger}]
        vline m2 $bx [expr {$cy - max($w / 2.0, 0.4)}] [expr {$cy + max($w / 2.0, 0.4)}] 0.2
        square via2 $bx $cy 0.2
        if {$k % 2 == 0} {
            vline m3 $bx [expr {$cy + 0.15}] $y_join 0.2
            stack $bx $y_join m3 m4
        } else {
            vline m3 $bx [expr {$cy + 0.15}] $y_bridge 0.2
            lappend sources $bx
        }
    }
    set first [expr {$cx - $nf / 2.0 * $finger}]
    set last  [expr {$cx + $nf / 2.0 * $finger}]
    hline m4 $y_join [expr {$first - 1.05}] [expr {$last + 0.25}] 0.5
    stack [expr {$first - 0.8}] $y_join m3 m4
    lappend drops [list $drain [expr {$first - 0.8}] $y_join]
    hline m3 $y_bridge [expr {[lindex $sources 0] - 0.2}] [expr {[lindex $sources end] + 0.2}]
    lappend drops [list $source [lindex $sources 0] $y_bridge]

    # ring to its rail
    if {$type eq "nmos"} {
        vline m1 $x $y_vss [expr {$y_dev + 0.8}] 0.3
        rect m1 [expr {$x - 0.15}] [expr {$y_dev - 0.6}] [expr {$x + 0.6}] [expr {$y_dev + 0.08}]
    } else {
        vline m1 $x [expr {$top - 0.8}] $y_vdd 0.3
    }
}

# ----------------------------------------------------------- MIM capacitor ---
# An sccmfb capacitor in the switch row: both plates drop to the tracks.
proc sccmfb_cap {name size x top bottom} {
    global y_dev drops
    box $x $y_dev $x $y_dev
    magic::gencell sg13g2::cap_cmim $name {*}[dict merge [sg13g2::cap_cmim_defaults] [list w $size l $size]]
    set outline [expr {$size + 1.2}]

    set bx [expr {$x + 1.5}]
    stack $bx [expr {$y_dev + 1.0}] m3 m5
    lappend drops [list $bottom $bx [expr {$y_dev + 1.0}]]

    # top plate leaves through a TopMetal1 tab below the Metal5 plate
    set tx [expr {$x + $outline - 2.5}]
    rect m6 [expr {$tx - 0.82}] [expr {$y_dev + 2.0}] [expr {$tx + 0.82}] [expr {$y_dev - 3.3}]
    stack $tx [expr {$y_dev - 2.5}] m3 m6
    lappend drops [list $top $tx [expr {$y_dev - 2.5}]]
}

# ------------------------------------------------------------- switch row ---
# P half from the left edge towards the centre line. The N half mirrors it
# so each net sees the same wire lengths on both sides; the devices keep
# their own orientation.
set row {
    xsip_n   tgate_n  nmos 2     0.45 2 p1   inp   bottomp
    xsip_p   tgate_p  pmos 4     0.4  2 p1b  inp   bottomp
    xdacpp_n tgate_n  nmos 2     0.45 2 dp   refp  bottomp
    xdacpp_p tgate_p  pmos 4     0.4  2 dpb  refp  bottomp
    xdacnp_n tgate_n  nmos 2     0.45 2 dn   refn  bottomp
    xdacnp_p tgate_p  pmos 4     0.4  2 dnb  refn  bottomp
    xtopp1   nswitch  nmos 2     0.45 2 p1e  topp  vcm
    xcrp     cap      -    19.95 0    0 -    rp_c  rp_o
    xcsp     cap      -    10    0    0 -    cmctl outp
    channel  -        -    0     0    0 -    -     -
    xmvp     small_n  nmos 0.6   0.45 1 p2   rp_o  vcm
    xmrp     small_n  nmos 0.6   0.45 1 p2   rp_c  cmref
    xmonp    small_n  nmos 0.6   0.45 1 p1   rp_o  outp
    xmopp    small_p  pmos 1.2   0.4  1 p1b  rp_o  outp
    xmcp     small_n  nmos 0.6   0.45 1 p1   rp_c  cmctl
    xtopp2   nswitch8 nmos 2     0.45 4 p2e  topp  vgp
}
set partner {inn inp bottomn bottomp topn topp outn outp vgn vgp rn_o rp_o rn_c rp_c}
set mirror  {inp inn bottomp bottomn topp topn outp outn vgp vgn rp_o rn_o rp_c rn_c refp refn refn refp}

proc span {kind size} {
    global footprint
    if {$kind eq "cap"} {return [expr {$size + 1.2 + 3.0}]}
    lassign $footprint($kind) width height margin
    return [expr {$width + 2 * $margin + 1.6}]
}

# The array decides where the Cs1 channel crosses the row and the row
# decides the centre line, so the centre moves out until both fit.
set array_width [expr {8 * $unit + 2 * $outer_gap + 4 * $gap + $centre_gap}]
set x_centre [expr {$array_width / 2.0 + 8.0}]
while 1 {
    set x_array   [expr {$x_centre - $array_width / 2.0}]
    set x_channel [expr {$x_array + $unit + $outer_gap / 2.0}]
    set cursor 9.0
    set places {}
    set fits 1
    foreach {name kind type w l nf gate drain source} $row {
        if {$kind eq "-"} {
            if {$cursor > $x_channel - 2.5} {set fits 0}
            set cursor [expr {$x_channel + 2.5}]
            continue
        }
        lappend places $cursor
        set cursor [expr {$cursor + [span $kind $w]}]
    }
    if {$fits && $cursor <= $x_centre - 11.0} break
    set x_centre [expr {$x_centre + 0.5}]
    if {$x_centre > 400} {error "the switch row does not fit under the array"}
}
set width [expr {2 * $x_centre}]

foreach side {p n} {
    set index 0
    foreach {name kind type w l nf gate drain source} $row {
        if {$kind eq "-"} continue
        set x [lindex $places $index]
        incr index
        if {$kind eq "cap"} {
            set extent [expr {$w + 1.2}]
        } else {
            lassign $footprint($kind) fixed height margin
            set x [expr {$x + $margin + 0.8}]
            set extent $fixed
        }
        if {$side eq "n"} {
            set name n_$name
            set x [expr {2 * $x_centre - $x - $extent}]
            foreach var {drain source} {
                if {[dict exists $mirror [set $var]]} {set $var [dict get $mirror [set $var]]}
            }
        }
        if {$kind eq "cap"} {
            sccmfb_cap $name $w $x $drain $source
        } else {
            mos $name $kind $type $w $l $nf $x $gate $drain $source
        }
    }
}

# -------------------------------------------------------- capacitor array ---
# 8 x 8 units: a ring of dummies around 6 x 6 active units. Columns 1 to 3
# are the P side and 4 to 6 the N side, mirrored about the centre channel.
# Rows 3 and 4 hold Cs1 at the centre of each side and rows 1, 2, 5 and 6
# hold Ci1 around it, so both see the same gradient and the same neighbours.
proc unit_net {row column} {
    if {$row == 0 || $row == 7 || $column == 0 || $column == 7} {return dummy}
    set side [expr {$column <= 3 ? "p" : "n"}]
    if {$row == 3 || $row == 4} {return cs$side}
    return ci$side
}

set columns {}
set x $x_array
foreach step [list $outer_gap $gap $gap $centre_gap $gap $gap $outer_gap 0] {
    lappend columns $x
    set x [expr {$x + $unit + $step}]
}
set rows {}
for {set row 0} {$row < 8} {incr row} {
    lappend rows [expr {$y_array + $row * $pitch}]
}

proc unit {row column} {
    global columns rows
    box [lindex $columns $column] [lindex $rows $row] [lindex $columns $column] [lindex $rows $row]
    magic::gencell sg13g2::cap_cmim c${row}_$column \
        {*}[dict merge [sg13g2::cap_cmim_defaults] {w 18.2 l 18.2}]
}

# Bridge between two neighbouring units: Metal5 over the whole side, and
# TopMetal1 kept 1 um inside the top plate. Dummy bridges also tie the top
# plate to the bottom plate with TopVia1 clear of the MIM.
proc bridge {row column direction} {
    global columns rows unit
    set x [lindex $columns $column]
    set y [lindex $rows $row]
    if {$direction eq "east"} {
        set next [lindex $columns $column+1]
        rect m5 [expr {$x + $unit - 0.1}] $y [expr {$next + 0.1}] [expr {$y + $unit}]
        rect m6 [expr {$x + $unit - 1.3}] [expr {$y + 1.8}] [expr {$next + 1.3}] [expr {$y + $unit - 1.8}]
        set cx [expr {($x + $unit + $next) / 2.0}]
        set cy [expr {$y + $unit / 2.0}]
    } else {
        set next [lindex $rows $row+1]
        rect m5 $x [expr {$y + $unit - 0.1}] [expr {$x + $unit}] [expr {$next + 0.1}]
        rect m6 [expr {$x + 1.8}] [expr {$y + $unit - 1.3}] [expr {$x + $unit - 1.8}] [expr {$next + 1.3}]
        set cx [expr {$x + $unit / 2.0}]
        set cy [expr {($y + $unit + $next) / 2.0}]
    }
    if {[unit_net $row $column] eq "dummy"} {
        square via5 $cx $cy 0.62
    }
}

# Plate tabs from a unit to the strap pair of its channel
proc tab {row column strap_m6 strap_m5} {
    global columns rows unit
    set x [lindex $columns $column]
    set y [lindex $rows $row]
    if {$strap_m5 < $x} {
        rect m5 $strap_m5 $y [expr {$x + 0.1}] [expr {$y + $unit}]
        rect m6 $strap_m6 [expr {$y + 1.8}] [expr {$x + 1.3}] [expr {$y + $unit - 1.8}]
    } else {
        rect m5 [expr {$x + $unit - 0.1}] $y $strap_m5 [expr {$y + $unit}]
        rect m6 [expr {$x + $unit - 1.3}] [expr {$y + 1.8}] $strap_m6 [expr {$y + $unit - 1.8}]
    }
}

for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        unit $row $column
    }
}

# Bottom dummies are not bridged across the three channels that leave the
# array there.
for {set row 0} {$row < 8} {incr row} {
    for {set column 0} {$column < 8} {incr column} {
        set here [unit_net $row $column]
        if {$column < 7 && $here eq [unit_net $row [expr {$column + 1}]]
                && !($row == 0 && $column in {0 3 6})} {
            bridge $row $column east
        }
        if {$row < 7 && $here eq [unit_net [expr {$row + 1}] $column]
                && !($here ne "dummy" && $row in {2 4})} {
            bridge $row $column north
        }
    }
}

# ---------------------------------------------------------------- straps ---
# Each channel carries TopMetal1 (top plates) over a wider Metal5 strap
# (bottom plates), so the top-plate net never sees the phase tracks below.
set y_strap5 [expr {$y_phase - 1.2}]
set y_strap6 [expr {$y_phase - 4.2}]
set x_channel_n [expr {2 * $x_centre - $x_channel}]
set cs_top [expr {[lindex $rows 4] + $unit}]
set ci_top [expr {[lindex $rows 6] + $unit}]

foreach {mid sign column} [list $x_channel 1 1 $x_channel_n -1 6] {
    rect m6 [expr {$mid - 1.25}] $y_strap6 [expr {$mid + 1.25}] [expr {$cs_top - 1.8}]
    rect m5 [expr {$mid - 1.5}]  $y_strap5 [expr {$mid + 1.5}]  $cs_top
    foreach row {3 4} {
        tab $row $column [expr {$mid - $sign * 1.25}] [expr {$mid - $sign * 1.5}]
    }
}

foreach {sign column} {-1 3 1 4} {
    set inner [expr {$x_centre + $sign * 2.7}]
    set outer [expr {$x_centre + $sign * 5.2}]
    rect m6 $inner $y_strap6 $outer [expr {$ci_top - 1.8}]
    rect m5 [expr {$x_centre + $sign * 2.45}] $y_strap5 [expr {$x_centre + $sign * 5.45}] $ci_top
    foreach row {1 2 5 6} {
        tab $row $column $outer [expr {$x_centre + $sign * 5.45}]
    }
}

# vss shield between vgp and vgn, hung from the top dummy row
rect m6 [expr {$x_centre - 1.0}] $y_strap6 [expr {$x_centre + 1.0}] [expr {[lindex $rows 7] + 5.0}]
rect m5 [expr {$x_centre - 1.0}] $y_strap5 [expr {$x_centre + 1.0}] [expr {[lindex $rows 7] + 5.0}]

# Strap ends drop to Metal3 under the phase band
set y_drop5 [expr {$y_phase - 0.8}]
set y_drop6 [expr {$y_phase - 3.4}]
foreach {x y net top} [list \
        [expr {$x_channel - 0.8}]   $y_drop5 bottomp m5 \
        $x_channel                  $y_drop6 topp    m6 \
        [expr {$x_channel_n + 0.8}] $y_drop5 bottomn m5 \
        $x_channel_n                $y_drop6 topn    m6 \
        [expr {$x_centre - 2.9}]    $y_drop5 outp    m5 \
        [expr {$x_centre + 2.9}]    $y_drop5 outn    m5 \
        [expr {$x_centre - 3.95}]   $y_drop6 vgp     m6 \
        [expr {$x_centre + 3.95}]   $y_drop6 vgn     m6] {
    stack $x $y m3 $top
    lappend drops [list $net $x $y]
}

# vss under the bottom dummy row, tied to every bottom plate there
set y_ring [expr {$y_array + 4.0}]
hline m4 $y_ring 3.0 [expr {$x_array + $array_width}] 4.0
for {set column 0} {$column < 8} {incr column} {
    square via4 [expr {[lindex $columns $column] + $unit / 2.0}] $y_ring 1.0
}
square via4 $x_centre $y_ring 1.0

# ----------------------------------------------------------------- rails ---
hline m1 $y_vss 3.0 [expr {$width - 3.0}] 1.0
hline m1 $y_vdd 8.0 [expr {$width - 3.0}] 1.0
foreach sign {-1 1} {
    set x [expr {$x_centre + $sign * 6.2}]
    vline m3 $x $y_vss $y_strap5
    stack $x $y_vss m1 m3
}

# ---------------------------------------------------------------- tracks ---
set side_pins {inp left refp left refn left vcm left inn right}
set bottom_pins [list \
    outp  [expr {$x_centre - 9.0}] cmctl [expr {$x_centre - 1.8}] \
    cmref [expr {$x_centre + 1.8}] outn  [expr {$x_centre + 9.0}]]

array set reach {}
foreach drop $drops {
    lassign $drop net x y
    lappend reach($net) $x
    set ty [track_y $net]
    vline m3 $x $ty $y
    stack $x $ty m3 m4
}
foreach {net x} $bottom_pins {
    lappend reach($net) $x
    stack $x [track_y $net] m3 m4
}
foreach {net side} $side_pins {
    lappend reach($net) [expr {$side eq "left" ? 0.0 : $width}]
}
foreach net [array names reach] {
    set xs [lsort -real $reach($net)]
    hline m4 [track_y $net] [expr {max(0.0, [lindex $xs 0] - 0.3)}] \
        [expr {min($width, [lindex $xs end] + 0.3)}] 0.6
}

array set phase_reach {}
foreach rise $rises {
    lassign $rise net x y
    lappend phase_reach($net) $x
    set py [phase_y $net]
    vline m3 $x $y $py
    stack $x $py m2 m3
}
foreach net $phase_nets {
    set xs [lsort -real $phase_reach($net)]
    set edge [expr {$net in $left_phases ? 1.5 : $width - 1.5}]
    lappend xs $edge
    set xs [lsort -real $xs]
    hline m2 [phase_y $net] [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    stack $edge [phase_y $net] m2 m3
}

# ------------------------------------------------------------------ pins ---
foreach net $phase_nets {
    set y [phase_y $net]
    if {$net in $left_phases} {
        pin $net m3 0.0 [expr {$y - 0.25}] 1.75 [expr {$y + 0.25}]
    } else {
        pin $net m3 [expr {$width - 1.75}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
}
foreach {net side} $side_pins {
    set y [track_y $net]
    set x [expr {$side eq "left" ? 0.0 : $width - 1.0}]
    pin $net m4 $x [expr {$y - 0.3}] [expr {$x + 1.0}] [expr {$y + 0.3}]
}

foreach {net x} $bottom_pins {
    vline m3 $x 0.0 [track_y $net] 0.6
    pin $net m3 [expr {$x - 0.3}] 0.0 [expr {$x + 0.3}] 1.0
}

# vgp and vgn run on in Metal3 below the tracks and step out to their pins
foreach {net sign} {vgp -1 vgn 1} {
    set x [expr {$x_centre + $sign * 3.95}]
    set x_pin [expr {$x_centre + $sign * 5.4}]
    vline m3 $x 0.8 [track_y $net]
    hline m3 1.1 [expr {min($x, $x_pin) - 0.3}] [expr {max($x, $x_pin) + 0.3}] 0.6
    vline m3 $x_pin 0.0 1.4 0.6
    pin $net m3 [expr {$x_pin - 0.3}] 0.0 [expr {$x_pin + 0.3}] 1.0
}

# Supplies: vss also carries the dummy ring, vdd stops at its rail
rect m3 3.0 0.0 6.0 [expr {$y_ring + 1.0}]
stack 4.5 $y_vss m1 m3
square via3 4.5 $y_ring 1.0
pin vss m3 3.0 0.0 6.0 1.0
rect m3 [expr {$width - 6.0}] 0.0 [expr {$width - 3.0}] [expr {$y_vdd + 0.5}]
stack [expr {$width - 4.5}] $y_vdd m1 m3
pin vdd m3 [expr {$width - 6.0}] 0.0 [expr {$width - 3.0}] 1.0

# ----------------------------------------------------------------- write ---
select top cell
puts "integ1_network: [format %.2f $width] x [format %.2f [expr {[lindex $rows 7] + $unit}]] um, bbox [box values]"
writeall force
gds write integ1_network.gds
quit -noprompt
