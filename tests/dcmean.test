# ----------------------------------------------------------------------------
# dcmean.test    known answers and bad inputs for the dc bench mean
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts dcmean.tcl]
source [file join $here cases dcmean_cases.tcl]

# Synthetic dout record
# dout changes 6 ns after the falling edge of each clock, with 1 ns edges,
# as the comparator and its latch do.
proc write_record {dir pattern {vdd 3.3} {period 97.65625e-9} {t1 2e-6} {clocks 289}} {
    file mkdir $dir
    set chan [open [file join $dir dc_dout.txt] w]
    puts $chan " time v(dout)"
    set level 0.0
    puts $chan "0.0 $level"
    for {set k 1} {$k <= $clocks} {incr k} {
        set bit [expr $pattern]
        set new [expr {$bit > 0 ? $vdd : 0.0}]
        set change [expr {$t1 + ($k - 1) * $period + $period / 2 + 6e-9}]
        puts $chan "$change $level"
        puts $chan "[expr {$change + 1e-9}] $new"
        set level $new
    }
    puts $chan "[expr {$t1 + ($clocks + 0.2) * $period}] $level"
    close $chan
    set chan [open [file join $dir dc_timing.txt] w]
    puts $chan "t1 $t1 tclk $period vdd $vdd first 33 last 288"
    close $chan
}

set scratch [file join [temporaryDirectory] dcmean_scratch]

# Known answers
foreach {name pattern expected} $dcmean_cases {
    test dcmean-$name "mean of pattern $name" -body {
        write_record $scratch/$name $pattern
        lassign [dcmean::measure $scratch/$name] mean error count
        list [format %.6f $mean] [format %.6f $error] $count
    } -result [list [format %.6f $expected] [format %.6f [expr {abs($expected - 0.5)}]] 256]
}

test dcmean-listening "listening-mode period and 3.0 V" -body {
    write_record $scratch/listen {$k % 4 == 0 ? -1 : 1} 3.0 390.625e-9 3e-6
    lassign [dcmean::measure $scratch/listen] mean
    format %.6f $mean
} -result 0.500000

# Bad inputs
test dcmean-missing "missing record fails" -body {
    file mkdir $scratch/empty
    dcmean::measure $scratch/empty
} -returnCodes error -match glob -result {*missing}

test dcmean-garbled "garbled number fails" -body {
    write_record $scratch/garbled {1}
    file copy -force [file join $here cases dc_garbled.txt] $scratch/garbled/dc_dout.txt
    dcmean::measure $scratch/garbled
} -returnCodes error -match glob -result {*not a number*}

test dcmean-backwards "time going back fails" -body {
    write_record $scratch/back {1}
    file copy -force [file join $here cases dc_backwards.txt] $scratch/back/dc_dout.txt
    dcmean::measure $scratch/back
} -returnCodes error -match glob -result {*time goes back*}

test dcmean-short "record ending before clock 289 fails" -body {
    write_record $scratch/short {1} 3.3 97.65625e-9 2e-6 200
    dcmean::measure $scratch/short
} -returnCodes error -match glob -result {*outside the record*}

test dcmean-undecided "dout at mid-rail fails" -body {
    write_record $scratch/mid {1} 1.65
    set chan [open $scratch/mid/dc_timing.txt w]
    puts $chan "t1 2e-6 tclk 97.65625e-9 vdd 3.3 first 33 last 288"
    close $chan
    dcmean::measure $scratch/mid
} -returnCodes error -match glob -result {*undecided*}

test dcmean-timing "timing file without t1 fails" -body {
    write_record $scratch/notime {1}
    set chan [open $scratch/notime/dc_timing.txt w]
    puts $chan "tclk 97.65625e-9 vdd 3.3 first 33 last 288"
    close $chan
    dcmean::measure $scratch/notime
} -returnCodes error -match glob -result {*no t1}

file delete -force $scratch
cleanupTests
