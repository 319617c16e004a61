# ----------------------------------------------------------------------------
# sndr.tcl    in-band SNDR and spectrum of a bitstream
# ----------------------------------------------------------------------------

package require math::fourier

namespace eval sndr {}

# 4-term Blackman-Harris, periodic
proc sndr::window {count} {
    set window {}
    for {set n 0} {$n < $count} {incr n} {
        set phase [expr {2 * acos(-1) * $n / $count}]
        lappend window [expr {0.35875 - 0.48829 * cos($phase)
                              + 0.14128 * cos(2 * $phase) - 0.01168 * cos(3 * $phase)}]
    }
    return $window
}

# SNDR of a record in volts
# cycles is the signal frequency and band the band edge, both in bins.
# The window's main lobe reaches 4 bins either side, so bins 0 to 3 are the
# DC lobe and the signal is every bin closer than 4 to cycles (7 bins for a
# coherent sine, 8 otherwise). Each of these bins inside the band is given
# the mean power of the 8 nearest noise bins, so white noise reads in full
# and shaped noise is not raised.
proc sndr::analyse {values vfs cycles band} {
    set count [llength $values]
    if {$count < 64 || ($count & ($count - 1)) != 0} {
        error "record of $count points, expected a power of two from 64"
    }
    foreach {name value} [list vfs $vfs cycles $cycles band $band] {
        if {![string is double -strict $value]} {
            error "$name: not a number: $value"
        }
    }
    set last [expr {int(floor($band))}]
    if {$last > $count / 2} {
        error "band edge $band beyond the last bin [expr {$count / 2}]"
    }
    if {$cycles < 7 || $cycles + 4 > $last + 1} {
        error "signal bin $cycles: expected 7 to [expr {$last - 3}] for a band edge of $band"
    }

    # Windowed transform
    set window [window $count]
    set squares 0.0
    set sum 0.0
    set record {}
    foreach value $values weight $window {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        lappend record [expr {$value * $weight}]
        set squares [expr {$squares + $weight * $weight}]
        set sum [expr {$sum + $weight}]
    }
    set bins [lrange [math::fourier::dft $record] 0 [expr {$count / 2}]]

    # One-sided power of each bin and the plot spectrum
    # A sine of amplitude A sums to A^2/2 over its lobe. For the plot, a
    # full-scale sine peaks at 0 dBFS, so the noise of a bin reads 3.0 dB
    # (the window's noise bandwidth of 2.0 bins) below its share of power.
    set powers {}
    set spectrum {}
    foreach bin $bins {
        lassign $bin re im
        set magnitude [expr {$re * $re + $im * $im}]
        lappend powers [expr {2 * $magnitude / ($count * $squares)}]
        set level [expr {4 * $magnitude / ($sum * $sum * $vfs * $vfs)}]
        lappend spectrum [expr {10 * log10(max($level, 1e-30))}]
    }

    # Signal and noise bins
    set signal 0.0
    set noise 0.0
    set counted {}
    set left {}
    for {set k 1} {$k <= $last} {incr k} {
        set power [lindex $powers $k]
        if {abs($k - $cycles) < 4} {
            set signal [expr {$signal + $power}]
            lappend left $k
        } elseif {$k < 4} {
            lappend left $k
        } else {
            set noise [expr {$noise + $power}]
            lappend counted [list $k $power]
        }
    }
    foreach k $left {
        set ranked {}
        foreach pair $counted {
            lassign $pair bin power
            lappend ranked [list [expr {abs($bin - $k)}] $power]
        }
        set total 0.0
        foreach pair [lrange [lsort -real -index 0 $ranked] 0 7] {
            set total [expr {$total + [lindex $pair 1]}]
        }
        set noise [expr {$noise + $total / 8}]
    }

    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] \
                signal_v2 $signal noise_v2 $noise spectrum $spectrum]
}

# SNDR of a bitstream, output y vfs
proc sndr::measure {bits vfs cycles band} {
    set values {}
    foreach bit $bits {
        if {$bit ne "1" && $bit ne "-1"} {
            error "not a bit: $bit"
        }
        lappend values [expr {$bit * $vfs}]
    }
    analyse $values $vfs $cycles $band
}

# Mean of clocks first to last, counted from 1
proc sndr::mean {bits first last} {
    if {$first < 1 || $last < $first || $last > [llength $bits]} {
        error "clocks $first to $last outside the [llength $bits] bits"
    }
    set total 0
    foreach bit [lrange $bits [expr {$first - 1}] [expr {$last - 1}]] {
        if {$bit ne "1" && $bit ne "-1"} {
            error "not a bit: $bit"
        }
        incr total $bit
    }
    return [expr {double($total) / ($last - $first + 1)}]
}

# Power mean of several runs' measurements
# The in-band noise of a single-bit loop moves with its start, so the
# signal and noise powers of the runs are averaged before their ratio is
# taken. The lowest single-run SNDR and the spread of the runs, highest
# less lowest, are returned beside it, with the runs' mean spectrum.
proc sndr::pooled {measurements} {
    set count [llength $measurements]
    if {$count < 2} {
        error "$count runs, expected at least 2"
    }
    set signal 0.0
    set noise 0.0
    set values {}
    set powers {}
    foreach measured $measurements {
        foreach key {signal_v2 noise_v2 spectrum} {
            if {![dict exists $measured $key]} {
                error "a run without $key"
            }
        }
        set run_signal [dict get $measured signal_v2]
        set run_noise [dict get $measured noise_v2]
        foreach value [list $run_signal $run_noise] {
            if {![string is double -strict $value] || $value != $value || $value <= 0} {
                error "a run's power is not a positive number: $value"
            }
        }
        set signal [expr {$signal + $run_signal / $count}]
        set noise [expr {$noise + $run_noise / $count}]
        lappend values [expr {10 * log10($run_signal / $run_noise)}]
        set levels [dict get $measured spectrum]
        if {$powers eq ""} {
            set powers [lrepeat [llength $levels] 0.0]
        } elseif {[llength $levels] != [llength $powers]} {
            error "spectra of [llength $powers] and [llength $levels] bins"
        }
        set index 0
        foreach level $levels {
            lset powers $index [expr {[lindex $powers $index] + pow(10, $level / 10.0) / $count}]
            incr index
        }
    }
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]
    return [dict create sndr_db [expr {10 * log10($signal / $noise)}] \
                sndr_min_db $lowest spread_db [expr {$highest - $lowest}] \
                signal_v2 $signal noise_v2 $noise runs $count \
                spectrum [lmap power $powers {expr {10 * log10($power)}}]]
}
