# ----------------------------------------------------------------------------
# caporder.tcl    coupling capacitors of an extracted netlist in one order
# ----------------------------------------------------------------------------
#
# Magic's ext2spice writes the same capacitors in an order that changes from
# run to run on the same layout. The order of the cards moves ngspice's
# rounding, and with it the time steps and the bits of a long transient, so
# the extraction sorts them: by their two nets, then their value and what
# follows it, writes each card's nets in that order, and numbers the cards
# again from C0, in the place of the first card. Every other line stays where
# it was.

namespace eval caporder {}

# Sort key of one capacitor card: the two nets in order, the value, the rest
proc caporder::key {card} {
    if {[catch {llength $card} count] || $count < 4} {
        error "not a capacitor card: \"$card\""
    }
    lassign $card name a b value
    return [list {*}[lsort [list $a $b]] $value {*}[lrange $card 4 end]]
}

# The netlist text with its capacitor cards sorted and numbered again
proc caporder::text {text} {
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^[Cc]}]
    if {$first < 0} {
        return $text
    }
    set cards {}
    set others {}
    foreach line $lines {
        if {[regexp {^[Cc]} $line]} {
            lappend cards [list [key $line] $line]
        } else {
            lappend others $line
        }
    }
    set sorted {}
    set number 0
    foreach card [lsort -index 0 $cards] {
        lappend sorted [join [list C$number {*}[lindex $card 0]]]
        incr number
    }
    return [join [linsert $others $first {*}$sorted] \n]
}
