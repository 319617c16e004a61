# ----------------------------------------------------------------------------
# startup.test    known answers and bad inputs for the start-up count
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts startup.tcl]

# Synthetic common modes
# Each integrator's outputs settle exponentially from the given start error
# with time constant tau; the second one is delayed by lag.
proc write_record {dir start1 tau1 start2 tau2 {t1 2e-6} {period 97.65625e-9} {clocks 64}} {
    file mkdir $dir
    set vcm 1.65
    set chan [open [file join $dir startup_cm.txt] w]
    puts $chan " time v1p v1n v2p v2n vcm"
    set stop [expr {$t1 + ($clocks + 0.1) * $period}]
    for {set i 0} {$i <= 4000} {incr i} {
        set time [expr {$stop * $i / 4000.0}]
        set age [expr {max(0.0, $time - $t1)}]
        set e1 [expr {$start1 * exp(-$age / $tau1)}]
        set e2 [expr {$start2 * exp(-$age / $tau2)}]
        # differential parts cancel in the common mode
        puts $chan "$time [expr {$vcm + $e1 + 0.2}] [expr {$vcm + $e1 - 0.2}] [expr {$vcm + $e2 + 0.1}] [expr {$vcm + $e2 - 0.1}] $vcm"
    }
    close $chan
    set chan [open [file join $dir startup_timing.txt] w]
    puts $chan "t1 $t1 tclk $period clocks $clocks"
    close $chan
}

set scratch [file join [temporaryDirectory] startup_scratch]
set period 97.65625e-9

# 0.5 V decaying with tau = 2 periods leaves 50 mV after ln(10) tau,
# which is 4.6 periods, so the count is 5.
test startup-first "first integrator sets the count" -body {
    write_record $scratch/a 0.5 [expr {2 * $period}] 0.1 [expr {0.5 * $period}]
    lindex [startup::measure $scratch/a] 0
} -result 5

test startup-second "second integrator sets the count" -body {
    write_record $scratch/b 0.1 [expr {0.5 * $period}] 0.5 [expr {2 * $period}]
    lindex [startup::measure $scratch/b] 0
} -result 5

# Negative error, slower: ln(20) x 4 periods = 11.98 periods
test startup-negative "error below vcm counts too" -body {
    write_record $scratch/c -1.0 [expr {4 * $period}] 0.0 $period
    lindex [startup::measure $scratch/c] 0
} -result 12

test startup-settled "settled before clock 1 reads 0" -body {
    write_record $scratch/d 0.01 $period 0.02 $period
    lindex [startup::measure $scratch/d] 0
} -result 0

test startup-never "never settled reads past the record" -body {
    write_record $scratch/e 0.5 [expr {100 * $period}] 0.0 $period
    lindex [startup::measure $scratch/e] 0
} -result 65

# Kicks between clock edges
# A 200 mV common-mode kick 10 ns after every edge up to clock 40 does not
# count, because it has died away by the next edge. The same kick held across
# the edges up to clock 19.5 does.
proc add_kick {dir width last} {
    set table [wave::read $dir/startup_cm.txt]
    set period 97.65625e-9
    set chan [open $dir/startup_cm.txt w]
    puts $chan " time v1p v1n v2p v2n vcm"
    foreach row [lindex $table 1] {
        lassign $row time v1p v1n v2p v2n vcm
        set phase [expr {fmod($time - 2e-6, $period / 2)}]
        if {$time > 2e-6 && $time < 2e-6 + $last * $period && $phase > 10e-9 && $phase < 10e-9 + $width} {
            set v1p [expr {$v1p + 0.2}]
            set v1n [expr {$v1n + 0.2}]
        }
        puts $chan "$time $v1p $v1n $v2p $v2n $vcm"
    }
    close $chan
}

test startup-kick "kicks between edges are not start-up" -body {
    write_record $scratch/k 0.01 $period 0.0 $period
    add_kick $scratch/k 20e-9 40
    lrange [startup::measure $scratch/k] 0 0
} -result 0

test startup-kick-size "kick is reported" -body {
    write_record $scratch/k2 0.01 $period 0.0 $period
    add_kick $scratch/k2 20e-9 64
    format %.2f [lindex [startup::measure $scratch/k2] 2]
} -result 0.20

test startup-held "an error held across an edge counts" -body {
    write_record $scratch/h 0.01 $period 0.0 $period
    add_kick $scratch/h [expr {$period / 2}] 19.75
    lindex [startup::measure $scratch/h] 0
} -result 20

# Bad inputs
test startup-missing "missing record fails" -body {
    file mkdir $scratch/empty
    startup::measure $scratch/empty
} -returnCodes error -match glob -result {*missing}

test startup-short "record ending early fails" -body {
    write_record $scratch/f 0.5 $period 0.0 $period 2e-6 $period 30
    set chan [open $scratch/f/startup_timing.txt w]
    puts $chan "t1 2e-6 tclk $period clocks 64"
    close $chan
    startup::measure $scratch/f
} -returnCodes error -match glob -result {*before clock 64}

test startup-column "record without vcm fails" -body {
    write_record $scratch/g 0.5 $period 0.0 $period
    set chan [open $scratch/g/startup_cm.txt w]
    puts $chan " time v1p v1n v2p v2n"
    puts $chan "0 1 1 1 1"
    puts $chan "1e-5 1 1 1 1"
    close $chan
    startup::measure $scratch/g
} -returnCodes error -match glob -result {no vector vcm}

file delete -force $scratch
cleanupTests
