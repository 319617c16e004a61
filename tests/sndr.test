# ----------------------------------------------------------------------------
# sndr.test    known spectra and bad records for sndr.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sndr.tcl]

set scratch [file join [temporaryDirectory] sndr_scratch]
file delete -force $scratch
file mkdir $scratch

# Sine with white Gaussian noise
# rand() is seeded, so every run draws the same noise.
proc record {count amplitude cycles {sigma 0.0} {seed 7}} {
    expr {srand($seed)}
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set noise [expr {$sigma * sqrt(-2 * log(1 - rand())) * cos(2 * acos(-1) * rand())}]
        lappend values [expr {$amplitude * sin(2 * acos(-1) * $cycles * $n / $count) + $noise}]
    }
    return $values
}

# A sine of 0.5 V between bins over 1 mV rms noise, band a quarter of fs,
# so the noise reads in band 0.5e-6 V^2 and the SNDR is 53.98 dB.
set sine_case [record 16384 0.5 1000.37 1e-3]
set sine_expected [expr {10 * log10(0.125 / (1e-6 * 4096 / 8192))}]

proc sine_error {} {
    set result [sndr::analyse $::sine_case 1.2 1000.37 4096]
    expr {abs([dict get $result sndr_db] - $::sine_expected)}
}

# Known answers
test sndr-sine "sine between bins over white noise" -body {
    set result [sndr::analyse $sine_case 1.2 1000.37 4096]
    list [expr {abs([dict get $result sndr_db] - $sine_expected) < 0.5}] \
         [format %.4f [expr {[dict get $result signal_v2] / 0.125}]] \
         [expr {abs([dict get $result noise_v2] / 0.5e-6 - 1) < 0.1}]
} -result {1 1.0000 1}

test sndr-coherent "coherent sine power and its peak in dBFS" -body {
    set result [sndr::analyse [record 4096 0.6 7] 1.2 7 128]
    set spectrum [dict get $result spectrum]
    list [format %.6f [dict get $result signal_v2]] [format %.3f [lindex $spectrum 7]] \
         [llength $spectrum] [expr {[lindex $spectrum 12] < -200}]
} -result {0.180000 -6.021 2049 1}

# An impulse at the window's centre, where the window is 1, has a flat
# spectrum of 2 c^2 / (N sum w^2) in every bin, so the bins left out of the
# noise must come back at that level.
test sndr-fill "left-out bins filled at the level of the noise beside them" -body {
    set count 4096
    set values [record $count 0.6 7]
    lset values [expr {$count / 2}] [expr {[lindex $values [expr {$count / 2}]] + 1e-3}]
    set squares [expr {$count * (0.35875 ** 2 + (0.48829 ** 2 + 0.14128 ** 2 + 0.01168 ** 2) / 2)}]
    set bin [expr {2 * 1e-6 / ($count * $squares)}]
    set result [sndr::analyse $values 1.2 7 102.4]
    format %.9f [expr {[dict get $result noise_v2] / (102 * $bin)}]
} -result 1.000000000

# Square wave of period 64, whose fundamental has 4 / (64 sin(pi/64)) of
# the step amplitude
test sndr-bits "bitstream scaled by vfs" -body {
    set bits [lrepeat 16 {*}[lrepeat 32 1] {*}[lrepeat 32 -1]]
    set amplitude [expr {1.2 * 4 / (64 * sin(acos(-1) / 64))}]
    set result [sndr::measure $bits 1.2 16 64]
    format %.6f [expr {[dict get $result signal_v2] / ($amplitude ** 2 / 2)}]
} -result 1.000000

test sndr-mean "mean of a clock range" -body {
    set bits {1 -1 -1 1 1 1 -1 1}
    list [sndr::mean $bits 1 8] [format %.6f [sndr::mean $bits 2 4]] [sndr::mean $bits 4 6]
} -result {0.25 -0.333333 1.0}

# Planted bug
test sndr-rectangular "a rectangular window misses the sine check" -body {
    set root [file join $scratch rectangular]
    file mkdir $root
    file copy [file join $here .. scripts] $root
    exec patch -p1 -s -d $root -i [file join $here cases sndr_rectangular.patch]
    set child [interp create]
    $child eval [list source [file join $root scripts sndr.tcl]]
    $child eval [list set sine_case $sine_case]
    $child eval [list set sine_expected $sine_expected]
    $child eval [list proc sine_error {} [info body sine_error]]
    set error [$child eval sine_error]
    interp delete $child
    expr {$error > 0.5}
} -result 1

# Bad inputs
test sndr-garbled-bit "a bit other than 1 or -1 fails" -body {
    sndr::measure [lreplace [lrepeat 1024 1] 5 5 0] 1.2 17 64
} -returnCodes error -result {not a bit: 0}

test sndr-garbled-value "a value that is not a number fails" -body {
    sndr::analyse [lreplace [lrepeat 1024 0.5] 9 9 0.5x] 1.2 17 64
} -returnCodes error -result {not a number: 0.5x}

test sndr-length "a record that is not a power of two fails" -body {
    sndr::analyse [lrepeat 1000 0.5] 1.2 17 64
} -returnCodes error -match glob -result {record of 1000 points*}

test sndr-band "a band beyond half the clock fails" -body {
    sndr::analyse [lrepeat 1024 0.5] 1.2 17 513
} -returnCodes error -match glob -result {band edge 513 beyond*}

test sndr-signal "a signal inside the DC lobe fails" -body {
    sndr::analyse [lrepeat 1024 0.5] 1.2 5 64
} -returnCodes error -result {signal bin 5: expected 7 to 61 for a band edge of 64}

test sndr-mean-range "a clock range beyond the bits fails" -body {
    sndr::mean {1 1 -1} 2 4
} -returnCodes error -result {clocks 2 to 4 outside the 3 bits}

# Pooled runs
proc run_measure {signal noise levels} {
    dict create signal_v2 $signal noise_v2 $noise spectrum $levels
}

test sndr-pooled-known "power mean, lowest run and spread in both orders" -body {
    set low [run_measure 0.18 3e-10 {-10 -20}]
    set high [run_measure 0.18 1e-10 {-20 -40}]
    lmap order [list [list $low $high] [list $high $low]] {
        set pooled [sndr::pooled $order]
        list [format %.3f [dict get $pooled sndr_db]] [format %.3f [dict get $pooled sndr_min_db]] \
            [format %.3f [dict get $pooled spread_db]] [format %.4g [dict get $pooled noise_v2]] \
            [lmap level [dict get $pooled spectrum] {format %.3f $level}]
    }
} -result {{89.542 87.782 4.771 2e-10 {-12.596 -22.967}} {89.542 87.782 4.771 2e-10 {-12.596 -22.967}}}

test sndr-pooled-one "a single run fails" -body {
    sndr::pooled [list [run_measure 0.18 1e-10 {-10}]]
} -returnCodes error -result {1 runs, expected at least 2}

test sndr-pooled-missing "a run without its noise fails" -body {
    sndr::pooled [list [run_measure 0.18 1e-10 {-10}] [dict create signal_v2 0.18 spectrum {-10}]]
} -returnCodes error -result {a run without noise_v2}

test sndr-pooled-zero "a run of zero noise fails" -body {
    sndr::pooled [list [run_measure 0.18 1e-10 {-10}] [run_measure 0.18 0 {-10}]]
} -returnCodes error -result {a run's power is not a positive number: 0}

test sndr-pooled-bins "spectra of unequal length fail" -body {
    sndr::pooled [list [run_measure 0.18 1e-10 {-10 -20}] [run_measure 0.18 1e-10 {-10}]]
} -returnCodes error -result {spectra of 2 and 1 bins}

file delete -force $scratch
cleanupTests
