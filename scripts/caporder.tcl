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
# A continuation line after a capacitor card would be left behind when the
# card moves, so it is an error.
proc caporder::text {text} {
    set first -1
    set cards {}
    set others {}
    set previous ""
    foreach line [split $text \n] {
        if {[regexp {^[Cc]} $line]} {
            if {$first < 0} {
                set first [llength $others]
            }
            lappend cards [list [key $line] $line]
        } elseif {[string match +* $line] && [regexp {^[Cc]} $previous]} {
            error "continued capacitor card: \"$previous\""
        } else {
            lappend others $line
        }
        set previous $line
    }
    if {$first < 0} {
        return $text
    }
    set sorted {}
    set number 0
    foreach card [lsort -index 0 $cards] {
        lappend sorted [join [list C$number {*}[lindex $card 0]]]
        incr number
    }
    return [join [linsert $others $first {*}$sorted] \n]
}
