# ----------------------------------------------------------------------------
# quantizer.tcl    quantizer offset and hysteresis in summer input volts
# ----------------------------------------------------------------------------
#
# tclsh quantizer.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] dcmean.tcl]

namespace eval quantizer {}

# Staircase level of each clock
# x rises by one step a clock from low up to clock (clocks + 1) / 2, the
# top, and falls back to low at the last clock.
proc quantizer::levels {low step clocks} {
    if {$clocks < 5 || $clocks % 2 == 0} {
        error "staircase of $clocks clocks: needs an odd count of 5 or more"
    }
    set levels {}
    for {set clock 1} {$clock <= $clocks} {incr clock} {
        lappend levels [expr {$low + min($clock - 1, $clocks - $clock) * $step}]
    }
    return $levels
}

proc quantizer::millivolts {volts} {
    return "[format %.4f [expr {$volts * 1e3}]] mV"
}

# Up and down thresholds
# The up threshold lies between the first clock decided +1 and the clock
# before it, the down threshold between the first clock after the top
# decided -1 and the clock before it. Each is placed halfway. Both clocks
# of a pair must follow a bit of the old sign, so that both were decided
# against the same threshold. The first crossing counts, so a down
# threshold above the up threshold reads as negative hysteresis.
proc quantizer::thresholds {bits levels step} {
    set clocks [llength $levels]
    if {[llength $bits] != $clocks} {
        error "[llength $bits] bits for $clocks staircase clocks"
    }
    set top [expr {($clocks - 1) / 2}]

    # way up
    set rise [lsearch -exact [lrange $bits 0 $top] 1]
    if {$rise < 0} {
        error "no up threshold: dout stays -1 up to x = [millivolts [lindex $levels $top]]"
    }
    if {$rise < 2} {
        error "no up threshold: clock [expr {$rise + 1}] is decided +1 at\
               x = [millivolts [lindex $levels $rise]], too near the start"
    }
    set up [expr {[lindex $levels $rise] - $step / 2.0}]

    # way down
    if {[lindex $bits $top] < 0} {
        error "no down threshold: the top clock is decided -1 at x = [millivolts [lindex $levels $top]]"
    }
    set fall [lsearch -exact -start $top $bits -1]
    if {$fall < 0} {
        error "no down threshold: dout stays +1 down to x = [millivolts [lindex $levels end]]"
    }
    if {[lindex $bits [expr {$fall - 2}]] < 0} {
        error "no down threshold: clock [expr {$fall + 1}] is decided -1 at\
               x = [millivolts [lindex $levels $fall]], too near the top"
    }
    set down [expr {[lindex $levels $fall] + $step / 2.0}]

    return [list $up $down]
}

# Offset and hysteresis of a run folder
# As in the dc bench, the bit of clock k is read at the rising edge of k + 1.
# Offset is the mean of the two thresholds, hysteresis the up threshold
# minus the down one, both in volts of x.
proc quantizer::measure {dir} {
    set timing [wave::timing [file join $dir quantizer_timing.txt] {t1 tclk vdd low step clocks}]
    dict with timing {}
    if {$clocks != int($clocks)} {
        error "clocks is not a whole number: $clocks"
    }
    set clocks [expr {int($clocks)}]
    set levels [levels $low $step $clocks]
    set table [wave::read [file join $dir quantizer_dout.txt]]
    set bits [dcmean::bits $table $t1 $tclk $vdd 1 $clocks]
    lassign [thresholds $bits $levels $step] up down
    return [list offset [expr {($up + $down) / 2.0}] hysteresis [expr {$up - $down}]]
}

if {[info exists argv0] && [file tail $argv0] eq "quantizer.tcl"} {
    if {[catch {
        quantizer::measure [wave::directory $argv]
    } result]} {
        puts stderr "quantizer: $result"
        exit 1
    }
    # Rounding to 0.1 uV first keeps a sum of half steps from printing as -0.0000.
    foreach {name value} $result {
        puts "${name}_mv = [format %.4f [expr {round($value * 1e7) / 1e4}]]"
    }
}
