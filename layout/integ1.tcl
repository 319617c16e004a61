# ----------------------------------------------------------------------------
# integ1.tcl    first integrator, OTA below its capacitor network
# ----------------------------------------------------------------------------
#
# Run in build/layout/integ1 after ota1.tcl and integ1_network.tcl, which
# leave their GDS in build/layout/ota1 and build/layout/integ1_network.

units microns
drc off

# ------------------------------------------------------------- floorplan ---
# The channel between the cells carries one Metal4 track a net. The
# virtual-ground nets take the tracks nearest the OTA, so their runs are
# the shortest.
set channel      32.0
set track_pitch  2.5
set track_width  1.0
set power_width  3.0

# Nets joined across the channel, OTA pin and network pin, lowest track first
set joins {
    inn   vgp   signal
    inp   vgn   signal
    cmctl cmctl signal
    cmref cmref signal
    outp  outp  signal
    outn  outn  signal
    vss   vss   power
    vdd   vdd   power
}

# Ports of integ1 and the subcell that holds each
set ota_ports     {vdd vss ibias nbias speed}
set network_ports {
    inp  metal4  inn  metal4  vcm  metal4  refp metal4  refn metal4
    p1   metal3  p1b  metal3  p1e  metal3  p2   metal3  p2e  metal3
    dp   metal3  dpb  metal3  dn   metal3  dnb  metal3
}

# Inner nets labelled on their tracks, so the extraction keeps their names
set inner_nets {vgp vgn cmctl cmref}

# --------------------------------------------------------------- helpers ---
# Bounding box of a cell, {x1 y1 x2 y2}
proc cell_box {cell} {
    load $cell
    select top cell
    set result [box values]
    select clear
    return $result
}

# Box of a labelled pin in its cell's own frame
proc pin_box {cell net} {
    load $cell
    select clear
    box 0 0 0 0
    if {[catch {findlabel $net} message]} {
        error "$cell: no pin $net ($message)"
    }
    set result [box values]
    if {[lindex $result 0] == [lindex $result 2] && [lindex $result 1] == [lindex $result 3]} {
        error "$cell: pin $net is a point label, not a box"
    }
    return $result
}

proc shift {rect dx dy} {
    lassign $rect x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# Port label on metal in the top cell
# The extraction puts the ports in the schematic's order.
proc port_label {net layer rect} {
    box {*}$rect
    paint $layer
    label $net c $layer
    port make
}

proc net_label {net layer rect} {
    box {*}$rect
    label $net c $layer
}

# Metal3 up from a pin, Metal4 across on the track, Metal3 up to the other pin
proc join_across {lower upper track width} {
    lassign $lower lx1 ly1 lx2 ly2
    lassign $upper ux1 uy1 ux2 uy2
    set half [expr {$width / 2.0}]
    set lx [expr {($lx1 + $lx2) / 2.0}]
    set ux [expr {($ux1 + $ux2) / 2.0}]
    set lw [expr {max($width, $lx2 - $lx1) / 2.0}]
    set uw [expr {max($width, $ux2 - $ux1) / 2.0}]

    paint_box metal3 [expr {$lx - $lw}] $ly2 [expr {$lx + $lw}] [expr {$track + $half}]
    paint_box metal3 [expr {$ux - $uw}] [expr {$track - $half}] [expr {$ux + $uw}] $uy1
    paint_box metal4 [expr {min($lx, $ux) - max($lw, $uw)}] [expr {$track - $half}] \
        [expr {max($lx, $ux) + max($lw, $uw)}] [expr {$track + $half}]
    # Two Metal3 ends of one net closer than the spacing rule would leave a
    # notch, so the gap between them is filled.
    if {abs($ux - $lx) < $lw + $uw + 0.5} {
        paint_box metal3 [expr {min($lx - $lw, $ux - $uw)}] [expr {$track - $half}] \
            [expr {max($lx + $lw, $ux + $uw)}] [expr {$track + $half}]
    }
    paint_box via3 [expr {$lx - $lw}] [expr {$track - $half}] [expr {$lx + $lw}] [expr {$track + $half}]
    paint_box via3 [expr {$ux - $uw}] [expr {$track - $half}] [expr {$ux + $uw}] [expr {$track + $half}]
    return [list [expr {$lx - $lw}] $ly2 [expr {$lx + $lw}] $track \
                 [expr {$ux - $uw}] $track [expr {$ux + $uw}] $uy1]
}

# ------------------------------------------------------------- placement ---
gds read ../ota1/ota1.gds
gds read ../integ1_network/integ1_network.gds
set ota_box     [cell_box ota1]
set network_box [cell_box integ1_network]
lassign $ota_box ox1 oy1 ox2 oy2
lassign $network_box nx1 ny1 nx2 ny2

# Both cells share the differential axis.
set axis [expr {($ox1 + $ox2) / 2.0}]
set network_dx [expr {$axis - ($nx1 + $nx2) / 2.0}]
set network_dy [expr {$oy2 + $channel - $ny1}]

load integ1 -force
box $ox1 $oy1 $ox1 $oy1
getcell ota1 child 0 0
identify ota
box [expr {$nx1 + $network_dx}] [expr {$ny1 + $network_dy}] \
    [expr {$nx1 + $network_dx}] [expr {$ny1 + $network_dy}]
getcell integ1_network child ll
identify network

# ---------------------------------------------------------------- channel ---
set track [expr {$oy2 + $track_pitch}]
set verticals {}
set tracks [dict create]
foreach {lower upper kind} $joins {
    set width [expr {$kind eq "power" ? $power_width : $track_width}]
    if {$kind eq "power"} {
        set track [expr {$track + ($power_width - $track_width) / 2.0}]
    }
    set from [pin_box ota1 $lower]
    set to [shift [pin_box integ1_network $upper] $network_dx $network_dy]
    load integ1
    lassign [join_across $from $to $track $width] ax1 ay1 ax2 ay2 bx1 by1 bx2 by2
    lappend verticals [list $lower $ax1 $ay1 $ax2 $ay2] [list $lower $bx1 $by1 $bx2 $by2]
    dict set tracks $upper [list [expr {min($ax1, $bx1)}] [expr {$track - $width / 2.0}] \
                                [expr {max($ax2, $bx2)}] [expr {$track + $width / 2.0}]]
    set track [expr {$track + $track_pitch + ($kind eq "power" ? $power_width - $track_width : 0)}]
}
if {$track > $oy2 + $channel - $track_pitch / 2.0} {
    error "the channel holds too few tracks"
}

# Two Metal3 verticals of different nets must not meet.
foreach first $verticals {
    foreach second $verticals {
        lassign $first net1 a1 b1 c1 d1
        lassign $second net2 a2 b2 c2 d2
        if {$net1 eq $net2} continue
        if {$a1 < $c2 + 0.3 && $a2 < $c1 + 0.3 && $b1 < $d2 + 0.3 && $b2 < $d1 + 0.3} {
            error "Metal3 of $net1 and $net2 meet in the channel"
        }
    }
}

# ------------------------------------------------------------------ ports ---
# Ports on the cell's outline: the OTA's below, the network's to the sides,
# carried out on Metal4 where the OTA is the wider cell.
load integ1
set left  [expr {min($ox1, $nx1 + $network_dx)}]
set right [expr {max($ox2, $nx2 + $network_dx)}]
foreach net $ota_ports {
    lassign [pin_box ota1 $net] x1 y1 x2 y2
    load integ1
    if {$y1 > $oy1} continue
    port_label $net metal3 [list $x1 $y1 $x2 [expr {$y1 + 1.0}]]
}
# The outputs leave on their tracks, outp to the left and outn to the right.
lassign [dict get $tracks outp] x1 y1 x2 y2
port_label outp metal4 [list $left $y1 [expr {$left + 2.0}] $y2]
paint_box metal4 $left $y1 $x1 $y2
lassign [dict get $tracks outn] x1 y1 x2 y2
port_label outn metal4 [list [expr {$right - 2.0}] $y1 $right $y2]
paint_box metal4 $x2 $y1 $right $y2
foreach net $inner_nets {
    lassign [dict get $tracks $net] x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0 - 0.5}]
    net_label $net metal4 [list $x $y1 [expr {$x + 1.0}] $y2]
}
foreach {net layer} $network_ports {
    lassign [shift [pin_box integ1_network $net] $network_dx $network_dy] x1 y1 x2 y2
    load integ1
    if {$x1 <= $nx1 + $network_dx + 0.01} {
        port_label $net $layer [list $left $y1 [expr {$x1 + 1.0}] $y2]
    } elseif {$x2 >= $nx2 + $network_dx - 0.01} {
        port_label $net $layer [list [expr {$x2 - 1.0}] $y1 $right $y2]
    } else {
        error "network pin $net is not on a side"
    }
}

# ------------------------------------------------------------------ write ---
select top cell
puts "integ1: [box size] um"
gds write integ1.gds
quit -noprompt
