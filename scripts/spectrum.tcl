# ----------------------------------------------------------------------------
# spectrum.tcl    readers and band integrals for AC and noise sweeps
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] wave.tcl]

namespace eval spectrum {}

# wrdata table over frequency
proc spectrum::read {path} {
    wave::read $path frequency
}

# Frequencies and one named column
proc spectrum::column {table name} {
    set index [lsearch -exact [lindex $table 0] $name]
    if {$index < 0} {
        error "no vector $name"
    }
    set frequencies {}
    set values {}
    foreach row [lindex $table 1] {
        lappend frequencies [lindex $row 0]
        lappend values [lindex $row $index]
    }
    return [list $frequencies $values]
}

# Log-log interpolation at one frequency inside the sweep
proc spectrum::at {frequencies values frequency} {
    set count [llength $frequencies]
    set first [lindex $frequencies 0]
    set final [lindex $frequencies end]
    if {$frequency < $first * (1 - 1e-9) || $frequency > $final * (1 + 1e-9)} {
        error "$frequency Hz is outside the sweep ($first to $final Hz)"
    }
    for {set i 0} {$i < $count - 2 && [lindex $frequencies [expr {$i + 1}]] < $frequency} {incr i} {}
    set f0 [lindex $frequencies $i]
    set f1 [lindex $frequencies [expr {$i + 1}]]
    set y0 [positive [lindex $values $i] $f0]
    set y1 [positive [lindex $values [expr {$i + 1}]] $f1]
    set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
    return [expr {$y0 * exp($share * log($y1 / $y0))}]
}

proc spectrum::positive {value frequency} {
    if {$value <= 0} {
        error "value $value at $frequency Hz is not positive"
    }
    return $value
}

# Values of one sweep at the frequencies of another
proc spectrum::resample {frequencies values targets} {
    set result {}
    foreach frequency $targets {
        lappend result [at $frequencies $values $frequency]
    }
    return $result
}

# Integral of a power density from low to high
# Each step is taken as a power law between its end points, which is exact
# for white and 1/f noise.
proc spectrum::band {frequencies densities low high} {
    if {$high <= $low} {
        error "empty band $low to $high Hz"
    }
    set points [list [list $low [at $frequencies $densities $low]]]
    foreach frequency $frequencies density $densities {
        if {$frequency > $low && $frequency < $high} {
            lappend points [list $frequency [positive $density $frequency]]
        }
    }
    lappend points [list $high [at $frequencies $densities $high]]
    set total 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first f0 s0
        lassign $second f1 s1
        if {$f1 <= $f0} {
            continue
        }
        set slope [expr {log($s1 / $s0) / log($f1 / $f0)}]
        if {abs($slope + 1) < 1e-9} {
            set total [expr {$total + $s0 * $f0 * log($f1 / $f0)}]
        } else {
            set total [expr {$total + $s0 * $f0 / ($slope + 1) * (pow($f1 / $f0, $slope + 1) - 1)}]
        }
    }
    return $total
}

# Band-averaged amplitude density, the square root of power over bandwidth
proc spectrum::average {frequencies amplitudes low high} {
    set powers {}
    foreach amplitude $amplitudes {
        lappend powers [expr {$amplitude * $amplitude}]
    }
    return [expr {sqrt([band $frequencies $powers $low $high] / ($high - $low))}]
}

# Output noise over the gain of the same sweep, point by point
proc spectrum::refer {noise gain} {
    lassign $noise frequencies amplitudes
    lassign $gain gain_frequencies gains
    set gains [resample $gain_frequencies $gains $frequencies]
    set result {}
    foreach amplitude $amplitudes value $gains frequency $frequencies {
        lappend result [expr {[positive $amplitude $frequency] / $value}]
    }
    return [list $frequencies $result]
}

# Lowest value from low to high
proc spectrum::lowest {frequencies values low high} {
    set best {}
    foreach frequency $frequencies value $values {
        if {$frequency >= $low && $frequency <= $high && ($best eq "" || $value < $best)} {
            set best $value
        }
    }
    if {$best eq ""} {
        error "no point from $low to $high Hz"
    }
    return $best
}

# First frequency at which a gain falls to its first value over sqrt(2)
proc spectrum::corner {frequencies gains} {
    set target [expr {[lindex $gains 0] / sqrt(2)}]
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            g0 [lrange $gains 0 end-1] g1 [lrange $gains 1 end] {
        if {$g0 >= $target && $g1 < $target} {
            set share [expr {log($target / $g0) / log($g1 / $g0)}]
            return [expr {$f0 * exp($share * log($f1 / $f0))}]
        }
    }
    error "the gain never falls 3 dB below its first value"
}
