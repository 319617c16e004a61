# ----------------------------------------------------------------------------
# characteristics.test    known answers and bad inputs for the datasheet table
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts characteristics.tcl]
set values [characteristics::read [file join $here cases characteristics_values.csv]]
set scratch [file join [temporaryDirectory] characteristics_scratch]
file mkdir $scratch

test characteristics-either-mode "least, typical and greatest over both modes" -body {
    lrange [characteristics::summary $values ota1_gain ""] 0 2
} -result {81.4 {} 84.4}

test characteristics-one-mode "one mode only, typical at tt" -body {
    characteristics::summary $values ota1_gain 1
} -result {84.3 84.3 84.4 dB 2}

test characteristics-samples "samples give no typical value" -body {
    characteristics::summary $values dc_tracking 1
} -result {0.0 {} 0.00781 {} 2}

test characteristics-absent "a row with no value fails" -body {
    characteristics::summary $values sndr_audio 1
} -returnCodes error -result {no value of sndr_audio at speed=1}

test characteristics-garbled "a garbled value fails" -body {
    set path [file join $scratch garbled.csv]
    set chan [open $path w]
    puts $chan "row,where,value,unit,netlist\nota1_gain,tt speed=1,nan,dB,schematic"
    close $chan
    characteristics::read $path
} -returnCodes error -match glob -result {*not a number: nan}

test characteristics-infinite "an infinite value fails" -body {
    set path [file join $scratch infinite.csv]
    set chan [open $path w]
    puts $chan "row,where,value,unit,netlist\nota1_gain,tt speed=1,inf,dB,schematic"
    close $chan
    characteristics::read $path
} -returnCodes error -match glob -result {*not a number: inf}

test characteristics-missing "a missing file fails" -body {
    characteristics::read [file join $scratch none.csv]
} -returnCodes error -match glob -result {*missing}

test characteristics-format "typical values keep the row's format" -body {
    list [characteristics::figures {0.0 0.0 0.00781 {} 6} %.4f] \
        [characteristics::figures {81.4 {} 84.4 dB 4} %.1f]
} -result {{0.0000 0.0000 0.0078} {81.4 {} 84.4}}

file delete -force $scratch
cleanupTests
