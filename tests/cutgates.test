# ----------------------------------------------------------------------------
# cutgates.test    known cuts and bad netlists for cutgates.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cutgates.tcl]

set cases [file join $here cases]
set scratch [file join [temporaryDirectory] cutgates_scratch]
file mkdir $scratch

# Cut of the small integrator
proc cut_small {nets} {
    set output [file join $::scratch cut_small.spice]
    set cuts [cutgates::run [file join $::cases cut_small.spice] $output integ1 $nets]
    set netlist [cutgates::read $output]
    set cards {}
    foreach card [dict get $netlist subckts integ1 cards] {
        dict set cards [string tolower [lindex $card 1 0]] [lrange [lindex $card 1] 1 end]
    }
    return [list $cuts $cards $netlist]
}

# Devices cut
test cut-devices "gates on vgp and vgn move to their cut nets" -body {
    lassign [cut_small {vgp vgn}] cuts
    set cuts
} -result {vgp m_xota_mp2 vgn x_xota_xmp1}

test cut-gates "cut devices keep every other terminal" -body {
    lassign [cut_small {vgp vgn}] cuts cards
    list [dict get $cards x_xota_xmp1] [lrange [dict get $cards m_xota_mp2] 0 4]
} -result {{outn vgn_gate xota_tail vdd sg13_hv_pmos w=20u l=1u ng=2} {outp vgp_gate xota_tail vdd sg13_hv_pmos}}

test cut-sources "one source a cut, from the net to its gate side" -body {
    lassign [cut_small {vgp vgn}] cuts cards
    list [join [dict get $cards vcut_vgp]] [join [dict get $cards vcut_vgn]]
} -result {{vgp_gate vgp dc {cut_vgp_dc} ac {cut_vgp_ac}} {vgn_gate vgn dc {cut_vgn_dc} ac {cut_vgn_ac}}}

# Nets untouched
test cut-untouched "switches, capacitors and other gates keep vgp and vgn" -body {
    lassign [cut_small {vgp vgn}] cuts cards
    list [dict get $cards x_xsp_xmn] [dict get $cards xcip] [join [dict get $cards cwg]]
} -result {{inp phase vgp vss sg13_hv_nmos w=4u l=0.45u ng=2} {vgp outp cap_cmim w=10u l=10u} {vgp vss {2f * 5}}}

test cut-ports "port list unchanged" -body {
    lassign [cut_small {vgp}] cuts cards netlist
    dict get $netlist subckts integ1 ports
} -result {vdd vss inp inn outp outn phase}

# Hierarchy flattened
test cut-flat "inner nets and devices named by their instance path" -body {
    lassign [cut_small {vgp}] cuts cards
    list [dict get $cards x_xota_xl1_xmn] [dict get $cards x_xota_xmt] [dict get $cards c_xota_cwt]
} -result {{outn outn vss vss sg13_hv_nmos w=2u l=1u ng=1} {xota_tail vss vdd vdd sg13_hv_pmos w=4u l=2u ng=1} {xota_tail vss 5f}}

test cut-leaves "only kit devices and the cut sources remain in integ1" -body {
    lassign [cut_small {vgp vgn}] cuts cards
    lsort [dict keys $cards]
} -result {c_xota_cwt cwg m_xota_mp2 vcut_vgn vcut_vgp x_xota_xl1_xmn x_xota_xl2_xmn x_xota_xmp1 x_xota_xmt x_xsn_xmn x_xsp_xmn xcin xcip}

test cut-others "the other cells stay as written" -body {
    lassign [cut_small {vgp}] cuts cards netlist
    lsort [dict keys [dict get $netlist subckts]]
} -result {amp integ1 load sw}

test cut-again "a cut netlist has no gate left on the cut net" -body {
    cut_small {vgp}
    cutgates::run [file join $scratch cut_small.spice] [file join $scratch again.spice] integ1 {vgp}
} -returnCodes error -result {vgp_gate is already in the netlist}

# Drains and switches found by connectivity
proc leaves {name} {
    cutgates::flatten [cutgates::read [file join $::cases $name]] integ1
}

test drains-small "drains of the pair in the hierarchy" -body {
    cutgates::drains [leaves cut_small.spice] {vgp vgn}
} -result {vgp outp vgn outn}

test drains-extracted "drains of an extracted pair, either terminal order" -body {
    cutgates::drains [leaves drains_extracted.spice] {vgp vgn}
} -result {vgp a_10_20# vgn a_30_20#}

test drains-across "top plates beyond the p2e switches" -body {
    set leaves [leaves drains_extracted.spice]
    list [cutgates::across $leaves vgp p2e] [cutgates::across $leaves vgn p2e]
} -result {network.top.p network.top.n}

test drains-no-tail "a pair with no common source fails" -body {
    cutgates::drains [leaves drains_no_tail.spice] {vgp vgn}
} -returnCodes error -result {the devices gated by vgp, vgn share 0 channel nets, not one source}

test drains-one-net "a single net fails" -body {
    cutgates::drains [leaves cut_small.spice] {vgp}
} -returnCodes error -result {the drains of a pair need its two gate nets}

test drains-no-gate "a net that gates nothing fails" -body {
    cutgates::drains [leaves cut_small.spice] {vgp inp}
} -returnCodes error -result {no MOS gate on net inp}

test drains-no-switch "a gate that switches nothing on the net fails" -body {
    cutgates::across [leaves drains_extracted.spice] vgp p1e
} -returnCodes error -result {the switches on p1e from vgp reach 0 nets (), not one}

# Bad inputs
test cut-no-gate "a net that no gate touches fails" -body {
    cut_small {vgp inp}
} -returnCodes error -result {no MOS gate on net inp}

test cut-no-cell "a missing cell fails" -body {
    cutgates::run [file join $cases cut_small.spice] [file join $scratch out.spice] integ9 {vgp}
} -returnCodes error -match glob -result {no subcircuit integ9 in *}

test cut-missing "an instance of an undefined subcircuit fails" -body {
    cutgates::run [file join $cases cut_missing.spice] [file join $scratch out.spice] integ1 {vgp}
} -returnCodes error -match glob -result {*missing subcircuit amp_missing (instance xota in integ1)}

test cut-garbled "an unsupported card fails" -body {
    cutgates::run [file join $cases cut_garbled.spice] [file join $scratch out.spice] integ1 {vgp}
} -returnCodes error -match glob -result {*cut_garbled.spice:4: unsupported card: q1 outp inp vss npn13g2}

test cut-braces "an unbalanced expression fails" -body {
    cutgates::run [file join $cases cut_braces.spice] [file join $scratch out.spice] integ1 {vgp}
} -returnCodes error -match glob -result {line 3: unbalanced*}

test cut-unclosed "a subcircuit with no .ends fails" -body {
    cutgates::run [file join $cases cut_unclosed.spice] [file join $scratch out.spice] integ1 {vgp}
} -returnCodes error -match glob -result {*integ1 has no .ends}

test cut-conflict "a leaf defined twice, differently, fails" -body {
    cutgates::run [file join $cases cut_conflict.spice] [file join $scratch out.spice] integ1 {vgp}
} -returnCodes error -match glob -result {*sw is defined twice, differently}

test cut-no-file "a missing netlist fails" -body {
    cutgates::run [file join $cases no_such.spice] [file join $scratch out.spice] integ1 {vgp}
} -returnCodes error -match glob -result {*no_such.spice: missing}

file delete -force $scratch
cleanupTests
