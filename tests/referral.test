# ----------------------------------------------------------------------------
# referral.test    known gains and bad runs for referral.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts referral.tcl]

# Ideal loop in differential volts
#   v1[n+1] = v1[n] + (x - y vfs)/2, v2[n+1] = v2[n] + v1[n]/2,
#   y[n] = sign(x + 4 v1[n] + 4 v2[n])
# Returns the bit and the v1 before the update of clocks 1 to count.
proc ideal_loop {x {start1 0.0} {start2 0.0} {count 290} {vfs 1.2}} {
    set v1 $start1
    set v2 $start2
    set bits {}
    set states {}
    for {set k 1} {$k <= $count} {incr k} {
        set y [expr {$x + 4 * $v1 + 4 * $v2 >= 0 ? 1 : -1}]
        lappend bits $y
        lappend states $v1
        set v2 [expr {$v2 + $v1 / 2}]
        set v1 [expr {$v1 + ($x - $y * $vfs) / 2}]
    }
    return [list $bits $states]
}

# Record of one run
# dout changes 6 ns after the falling edge of each clock, as in the dc
# bench, and v1 moves 10 ns after it, in p2.
proc write_run {dir bits states {last 288} {vdd 3.3} {period 97.65625e-9} {t1 2e-6}} {
    file mkdir $dir
    set chan [open [file join $dir dc_dout.txt] w]
    puts $chan " time v(dout) v1"
    set level 0.0
    set v1 [lindex $states 0]
    puts $chan "0.0 $level $v1"
    for {set k 1} {$k <= $last + 1} {incr k} {
        set new [expr {[lindex $bits [expr {$k - 1}]] > 0 ? $vdd : 0.0}]
        set change [expr {$t1 + ($k - 1) * $period + $period / 2 + 6e-9}]
        puts $chan "$change $level $v1"
        puts $chan "[expr {$change + 1e-9}] $new $v1"
        set level $new
        set next [lindex $states $k]
        puts $chan "[expr {$change + 4e-9}] $level $v1"
        puts $chan "[expr {$change + 5e-9}] $level $next"
        set v1 $next
    }
    puts $chan "[expr {$t1 + ($last + 1.2) * $period}] $level $v1"
    close $chan
    set chan [open [file join $dir dc_timing.txt] w]
    puts $chan "t1 $t1 tclk $period vdd $vdd vfs 1.2 first 33 last $last"
    close $chan
}

# Run at a drain current
# The ideal loop at an input of x, recorded as a run at the given current.
proc write_current_run {dir x current {start1 0.0} {start2 0.0}} {
    write_run $dir {*}[ideal_loop $x $start1 $start2]
    set chan [open [file join $dir dc_timing.txt] w]
    puts $chan "t1 2e-6 tclk 97.65625e-9 vdd 3.3 vfs 1.2 first 33 last 288 current $current"
    close $chan
}

set scratch [file join [temporaryDirectory] referral_scratch]
set cases [file join $here cases]

# Known answers
# From these two states the raw means of 256 bits at 0.3 V are one bit
# above and one bit below 0.25, as in the first full referral run.
test referral-equivalent "window-corrected mean of the ideal loop is x/vfs" -body {
    write_run $scratch/ideal {*}[ideal_loop 0.3 0.4 0.15]
    lassign [referral::equivalent $scratch/ideal] equivalent mean
    list [format %.9f $equivalent] $mean
} -result {0.250000000 0.2578125}

test referral-unity "two runs from different states give +1" -body {
    write_run $scratch/unity/cut {*}[ideal_loop 0.3 0.4 0.15]
    write_run $scratch/unity/input {*}[ideal_loop 0.3 0.4 0.3]
    lassign [referral::gain $scratch/unity/cut $scratch/unity/input] gain cut input raw
    list [format %.6f $gain] [format %.4f $raw]
} -result {1.000000 1.0645}

test referral-swapped "a swapped cut reads -1" -body {
    write_run $scratch/swapped/cut {*}[ideal_loop -0.3 0.1]
    write_run $scratch/swapped/input {*}[ideal_loop 0.3]
    format %.6f [lindex [referral::gain $scratch/swapped/cut $scratch/swapped/input] 0]
} -result -1.000000

test referral-half "half the input at the cut reads 0.5" -body {
    write_run $scratch/half/cut {*}[ideal_loop 0.15]
    write_run $scratch/half/input {*}[ideal_loop 0.3]
    format %.6f [lindex [referral::gain $scratch/half/cut $scratch/half/input] 0]
} -result 0.500000

test referral-double "twice the input at the cut reads 2" -body {
    write_run $scratch/double/cut {*}[ideal_loop 0.6]
    write_run $scratch/double/input {*}[ideal_loop 0.3]
    format %.6f [lindex [referral::gain $scratch/double/cut $scratch/double/input] 0]
} -result 2.000000

test referral-raw "the raw ratio of the bitstream means is kept" -body {
    write_run $scratch/raw/cut {*}[ideal_loop 0.3 0.4 0.15]
    write_run $scratch/raw/input {*}[ideal_loop 0.3]
    lassign [referral::gain $scratch/raw/cut $scratch/raw/input] gain cut input raw
    format %.6f [expr {$raw - $cut / $input}]
} -result 0.000000

test referral-polarity "the cut run stands for +0.3 V at the input" -body {
    set runs [referral::runs]
    set cut [dict get $runs cut]
    set input [dict get $runs input]
    list [expr {[dict get $cut cut_vgn_dc] - [dict get $cut cut_vgp_dc]}] [dict get $cut xin] \
         [dict get $input xin] [dict get $input cut_vgp_dc] [dict get $input cut_vgn_dc]
} -result {0.3 0 0.3 0 0}

# Current referral
# The static file of the cases reads 9.2 mV at +20 uA and -7.2 mV at
# -20 uA, a shift of 8.2 mV about an offset of 1 mV.
test referral-current-unity "runs shifted as the static virtual grounds read 1" -body {
    write_current_run $scratch/unity/plus [expr {0.001 + 0.0082}] 2e-05 0.4 0.15
    write_current_run $scratch/unity/minus [expr {0.001 - 0.0082}] -2e-05 -0.2 0.3
    lassign [referral::current_gain $scratch/unity/plus $scratch/unity/minus \
                 $cases/referral_static.txt] gain clocked shift plus minus
    list [format %.6f $gain] [format %.4f [expr {$clocked * 1e3}]] [format %.4f [expr {$shift * 1e3}]] \
         [format %.6f $plus] [format %.6f $minus]
} -result {1.000000 8.2000 8.2000 0.007667 -0.006000}

test referral-current-half "runs shifted half as far read 0.5" -body {
    write_current_run $scratch/half/plus [expr {0.001 + 0.0041}] 2e-05
    write_current_run $scratch/half/minus [expr {0.001 - 0.0041}] -2e-05
    format %.6f [lindex [referral::current_gain $scratch/half/plus $scratch/half/minus \
                             $cases/referral_static.txt] 0]
} -result 0.500000

test referral-current-sign "runs shifted against the static sign read -1" -body {
    write_current_run $scratch/sign/plus [expr {0.001 - 0.0082}] 2e-05
    write_current_run $scratch/sign/minus [expr {0.001 + 0.0082}] -2e-05
    format %.6f [lindex [referral::current_gain $scratch/sign/plus $scratch/sign/minus \
                             $cases/referral_static.txt] 0]
} -result -1.000000

test referral-current-offset "the offset cancels between +I and -I" -body {
    write_current_run $scratch/offset/plus [expr {0.02 + 0.0082}] 2e-05
    write_current_run $scratch/offset/minus [expr {0.02 - 0.0082}] -2e-05
    format %.6f [lindex [referral::current_gain $scratch/offset/plus $scratch/offset/minus \
                             $cases/referral_static.txt] 0]
} -result 1.000000

test referral-current-runs "the current runs carry +I and -I with no input or cut" -body {
    set runs [referral::runs]
    set result {}
    foreach name {plus minus} {
        set run [dict get $runs $name]
        lappend result [format %.3g [dict get $run drain_i_dc]] [dict get $run xin] \
            [dict get $run cut_vgp_dc] [dict get $run cut_vgn_dc]
    }
    lappend result [dict get $runs cut drain_i_dc] [dict get $runs input drain_i_dc]
} -result {2e-05 0 0 0 -2e-05 0 0 0 0 0}

test referral-current-folders "the +I and -I folders given the other way round fail" -body {
    write_current_run $scratch/folders/plus [expr {0.001 + 0.0082}] 2e-05
    write_current_run $scratch/folders/minus [expr {0.001 - 0.0082}] -2e-05
    referral::current_gain $scratch/folders/minus $scratch/folders/plus $cases/referral_static.txt
} -returnCodes error -match glob -result {*minus ran at -2e-05 A, not 2e-05 A}

test referral-current-flat "a static shift of zero fails" -body {
    write_current_run $scratch/flat/plus 0.001 2e-05
    write_current_run $scratch/flat/minus 0.001 -2e-05
    set path $scratch/flat/static_shift.txt
    set chan [open $path w]
    puts $chan "current 2e-05 plus 0.001 minus 0.001"
    close $chan
    referral::current_gain $scratch/flat/plus $scratch/flat/minus $path
} -returnCodes error -match glob -result {the static shift, 0 V at 2e-05 A, is too small to refer to}

test referral-current-no-static "a missing static shift fails" -body {
    write_current_run $scratch/nostatic/plus 0.0092 2e-05
    write_current_run $scratch/nostatic/minus -0.0072 -2e-05
    referral::current_gain $scratch/nostatic/plus $scratch/nostatic/minus $scratch/nostatic/none.txt
} -returnCodes error -match glob -result {*none.txt: missing}

test referral-current-nan "a static shift of NaN fails" -body {
    write_current_run $scratch/nan/plus 0.0092 2e-05
    write_current_run $scratch/nan/minus -0.0072 -2e-05
    referral::current_gain $scratch/nan/plus $scratch/nan/minus $cases/referral_static_nan.txt
} -returnCodes error -match glob -result {*plus: not a number: nan}

test referral-current-short "a static file cut short fails" -body {
    write_current_run $scratch/short/plus 0.0092 2e-05
    write_current_run $scratch/short/minus -0.0072 -2e-05
    referral::current_gain $scratch/short/plus $scratch/short/minus $cases/referral_static_short.txt
} -returnCodes error -match glob -result {*odd number of words}

test referral-current-unrecorded "a run that records no current fails" -body {
    write_current_run $scratch/unrecorded/plus 0.0092 2e-05
    write_run $scratch/unrecorded/minus {*}[ideal_loop -0.0072]
    referral::current_gain $scratch/unrecorded/plus $scratch/unrecorded/minus $cases/referral_static.txt
} -returnCodes error -match glob -result {*dc_timing.txt: no current}

# Bad runs
test referral-flat "an input run with no clear mean fails" -body {
    write_run $scratch/flat/cut {*}[ideal_loop 0.3]
    write_run $scratch/flat/input {*}[ideal_loop 0.0]
    referral::gain $scratch/flat/cut $scratch/flat/input
} -returnCodes error -match glob -result {the input run's mean*too small*}

test referral-missing "a run with no record fails" -body {
    write_run $scratch/missing/input {*}[ideal_loop 0.3]
    file mkdir $scratch/missing/cut
    referral::gain $scratch/missing/cut $scratch/missing/input
} -returnCodes error -match glob -result {*dc_timing.txt: missing}

test referral-no-v1 "a record without v1 fails" -body {
    write_run $scratch/nov1/cut {*}[ideal_loop 0.3]
    write_run $scratch/nov1/input {*}[ideal_loop 0.3]
    set chan [open $scratch/nov1/cut/dc_dout.txt r]
    set text [read $chan]
    close $chan
    set chan [open $scratch/nov1/cut/dc_dout.txt w]
    puts -nonewline $chan [string map {" v1" " v2"} $text]
    close $chan
    referral::gain $scratch/nov1/cut $scratch/nov1/input
} -returnCodes error -result {no vector v1}

test referral-short "a run that ended early fails" -body {
    write_run $scratch/short/cut {*}[ideal_loop 0.3] 200
    write_run $scratch/short/input {*}[ideal_loop 0.3]
    set chan [open $scratch/short/cut/dc_timing.txt w]
    puts $chan "t1 2e-6 tclk 97.65625e-9 vdd 3.3 vfs 1.2 first 33 last 288"
    close $chan
    referral::gain $scratch/short/cut $scratch/short/input
} -returnCodes error -match glob -result {*outside the record*}

file delete -force $scratch
cleanupTests
