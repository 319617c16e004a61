# ----------------------------------------------------------------------------
# caporder.test    fixed order of extracted capacitors, caporder.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts caporder.tcl]

proc case {name} {
    set chan [open [file join $::here cases $name] r]
    set text [read $chan]
    close $chan
    return $text
}

# The same cards in two orders, with two of them written b to a
test caporder-same "two orders of the same cards give one text" -body {
    expr {[caporder::text [case caporder_a.spice]] eq [caporder::text [case caporder_b.spice]]}
} -result 1

# Sorted by net pair and value, nets in order, numbered from C0, in the first card's place,
# and every other line in its place
test caporder-lines "sorted cards replace the first card, other lines stay" -body {
    lrange [split [caporder::text [case caporder_a.spice]] \n] 2 8
} -result [list \
    {X0 a b c vss sg13_hv_nmos w=4u l=0.45u} \
    {C0 a b 2.5f} \
    {C1 a c 0.3f} \
    {C2 a c 0.7f} \
    {C3 c vss 9.1f $ **FLOATING} \
    {X1 a b cap_cmim l=18.2u w=18.2u} \
    .ends]

# Text without capacitors comes back unchanged
test caporder-none "a netlist without capacitors is unchanged" -body {
    set text "* none\n.subckt cell a b\nR0 a b 1k\n.ends\n"
    expr {[caporder::text $text] eq $text}
} -result 1

# A card with fewer than four words is an error, never a silent skip
test caporder-garbled "a capacitor card without a value fails" -body {
    caporder::text "* garbled\nC0 a b\n.ends\n"
} -returnCodes error -match glob -result {not a capacitor card: "C0 a b"}

# An unbalanced brace in a card is an error too
test caporder-brace "a card that is not a list fails" -body {
    caporder::text "C0 a b \{1f\n"
} -returnCodes error -match glob -result {not a capacitor card:*}

# A continued capacitor card is an error, since its tail would stay behind
test caporder-continued "a capacitor card with a continuation line fails" -body {
    caporder::text "C1 a b 1f\n+ m=2\nC0 a c 2f\n"
} -returnCodes error -result {continued capacitor card: "C1 a b 1f"}

cleanupTests
