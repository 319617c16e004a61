# ----------------------------------------------------------------------------
# quantizer.test    known thresholds and bad inputs for the quantizer bench
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts quantizer.tcl]

# Synthetic quantizer run
# A comparator with an up and a down threshold, in steps above the grid,
# decides a staircase that starts half a step below the grid at -10.5 steps
# and rises by 20 steps. dout changes 6 ns after the falling edge of each
# clock, with 1 ns edges. A clock listed in middle holds dout at vdd/2.
proc write_run {dir up down args} {
    set options [dict merge {step 0.1e-3 vdd 3.3 period 97.66e-9 t1 1.2e-7
        steps 20 clocks 41 middle {} end 0.3} $args]
    dict with options {}
    set low [expr {-10.5 * $step}]
    file mkdir $dir
    set chan [open [file join $dir quantizer_dout.txt] w]
    puts $chan " time v(dout)"
    puts $chan "0.0 0.0"
    set level 0.0
    set bit -1
    for {set k 1} {$k <= $clocks} {incr k} {
        set index [expr {$k - 1 <= $steps ? $k - 1 : 2 * $steps - ($k - 1)}]
        set threshold [expr {$bit < 0 ? $up : $down}]
        set bit [expr {$low + $index * $step > $threshold * $step ? 1 : -1}]
        set new [expr {$bit > 0 ? $vdd : 0.0}]
        if {$k in $middle} {
            set new [expr {$vdd / 2.0}]
        }
        set change [expr {$t1 + ($k - 1) * $period + $period / 2 + 6e-9}]
        puts $chan "$change $level"
        puts $chan "[expr {$change + 1e-9}] $new"
        set level $new
    }
    puts $chan "[expr {$t1 + ($clocks + $end) * $period}] $level"
    close $chan
    set chan [open [file join $dir quantizer_timing.txt] w]
    puts $chan "t1 $t1 tclk $period vdd $vdd low $low step $step clocks $clocks"
    close $chan
}

proc measure_mv {dir} {
    set result [quantizer::measure $dir]
    list [format %.4f [expr {[dict get $result offset] * 1e3}]] \
        [format %.4f [expr {[dict get $result hysteresis] * 1e3}]]
}

set scratch [file join [temporaryDirectory] quantizer_scratch]

# ------------------------------------------------------------ known answers
test quantizer-positive "offset +3 steps, hysteresis 2 steps" -body {
    write_run $scratch/positive 4 2
    measure_mv $scratch/positive
} -result {0.3000 0.2000}

test quantizer-negative "offset -2 steps, hysteresis 2 steps" -body {
    write_run $scratch/negative -1 -3
    measure_mv $scratch/negative
} -result {-0.2000 0.2000}

test quantizer-swapped "down threshold above the up threshold" -body {
    write_run $scratch/swapped 2 4
    measure_mv $scratch/swapped
} -result {0.3000 -0.2000}

test quantizer-coarse "0.25 mV steps" -body {
    write_run $scratch/coarse 4 2 step 0.25e-3
    measure_mv $scratch/coarse
} -result {0.7500 0.5000}

test quantizer-listening "listening-mode period, 3.0 V, short staircase" -body {
    write_run $scratch/listen -1 -3 period 390.6e-9 vdd 3.0 t1 3e-7 steps 12 clocks 25
    measure_mv $scratch/listen
} -result {-0.2000 0.2000}

test quantizer-bits "thresholds of a bit list" -body {
    quantizer::thresholds {-1 -1 -1 1 1 1 1 -1 -1} {0 1 2 3 4 3 2 1 0} 1
} -result {2.5 1.5}

test quantizer-script "figures printed by the script" -body {
    write_run $scratch/script 2 4
    exec tclsh [file join $here .. scripts quantizer.tcl] $scratch/script
} -result "offset_mv = 0.3000\nhysteresis_mv = -0.2000"

# -------------------------------------------------------------- bad inputs
test quantizer-script-missing "script run on an empty folder exits 1" -body {
    file mkdir $scratch/none
    catch {exec tclsh [file join $here .. scripts quantizer.tcl] $scratch/none} message options
    list [lindex [dict get $options -errorcode] end] [string match {quantizer: *missing} $message]
} -result {1 1}

test quantizer-missing "missing record fails" -body {
    write_run $scratch/nodout 4 2
    file delete $scratch/nodout/quantizer_dout.txt
    quantizer::measure $scratch/nodout
} -returnCodes error -match glob -result {*quantizer_dout.txt: missing}

test quantizer-no-timing "missing timing file fails" -body {
    write_run $scratch/notiming 4 2
    file delete $scratch/notiming/quantizer_timing.txt
    quantizer::measure $scratch/notiming
} -returnCodes error -match glob -result {*quantizer_timing.txt: missing}

test quantizer-garbled "garbled number fails" -body {
    write_run $scratch/garbled 4 2
    file copy -force [file join $here cases quantizer_garbled.txt] $scratch/garbled/quantizer_dout.txt
    quantizer::measure $scratch/garbled
} -returnCodes error -match glob -result {*not a number: 3.3O}

test quantizer-garbled-timing "unit suffix in the timing file fails" -body {
    write_run $scratch/suffix 4 2
    file copy -force [file join $here cases quantizer_timing_garbled.txt] $scratch/suffix/quantizer_timing.txt
    quantizer::measure $scratch/suffix
} -returnCodes error -match glob -result {*step is not a number: 0.1m}

test quantizer-no-step "timing file without step fails" -body {
    write_run $scratch/nostep 4 2
    set chan [open $scratch/nostep/quantizer_timing.txt w]
    puts $chan "t1 1.2e-7 tclk 97.66e-9 vdd 3.3 low -1.05e-3 clocks 41"
    close $chan
    quantizer::measure $scratch/nostep
} -returnCodes error -match glob -result {*no step}

test quantizer-even "even clock count fails" -body {
    write_run $scratch/even 4 2 clocks 40
    quantizer::measure $scratch/even
} -returnCodes error -match glob -result {*odd count*}

test quantizer-short "record ending before the last reading fails" -body {
    write_run $scratch/short 4 2 end -0.2
    quantizer::measure $scratch/short
} -returnCodes error -match glob -result {*outside the record*}

test quantizer-undecided "dout at mid-rail on one reading fails" -body {
    write_run $scratch/middle 4 2 middle 30
    quantizer::measure $scratch/middle
} -returnCodes error -match glob -result {*undecided*}

# --------------------------------------------------------- never crossing
test quantizer-below "staircase below the up threshold fails" -body {
    write_run $scratch/below 12 10
    quantizer::measure $scratch/below
} -returnCodes error -match glob -result {no up threshold: dout stays -1*}

test quantizer-above "staircase above the up threshold fails" -body {
    write_run $scratch/above -12 -14
    quantizer::measure $scratch/above
} -returnCodes error -match glob -result {no up threshold: clock 1 is decided +1*}

test quantizer-no-fall "staircase above the down threshold fails" -body {
    write_run $scratch/nofall 4 -12
    quantizer::measure $scratch/nofall
} -returnCodes error -match glob -result {no down threshold: dout stays +1*}

test quantizer-near-start "up crossing at clock 2 fails" -body {
    write_run $scratch/start -10 -12
    quantizer::measure $scratch/start
} -returnCodes error -match glob -result {*clock 2 is decided +1*too near the start}

test quantizer-near-top "down crossing right after the top fails" -body {
    write_run $scratch/top 9 10
    quantizer::measure $scratch/top
} -returnCodes error -match glob -result {*too near the top}

file delete -force $scratch
cleanupTests
