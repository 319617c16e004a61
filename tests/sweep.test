# ----------------------------------------------------------------------------
# sweep.test    parameter files and levels of the SNDR sweep
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sweep.tcl]

set scratch [file join [temporaryDirectory] sweep_scratch]
file delete -force $scratch
file mkdir $scratch

set parameters_case [file join $here cases sweep_parameters.txt]

# Run folder holding the case file, edited by a string map
proc run_folder {name {edits {}}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set chan [open [file join $dir model_parameters.txt] w]
    puts -nonewline $chan [string map $edits [tcltest::viewFile $::parameters_case]]\n
    close $chan
    return $dir
}

# ------------------------------------------------------------- parameters ---
test sweep-parameters-known "every name of the case file with its value" -body {
    set parameters [sweep::parameters [run_folder known]]
    list [dict size $parameters] [dict get $parameters VFS] [dict get $parameters GAIN1] \
        [dict get $parameters GAIN2] [dict get $parameters HYST] [dict get $parameters OTA_RMS]
} -result {29 1.2 20000 5000 0.0003 5.5e-05}

test sweep-parameters-missing "a run folder without the file fails" -body {
    file mkdir [file join $scratch empty]
    sweep::parameters [file join $scratch empty]
} -returnCodes error -match glob -result {*model_parameters.txt: missing}

test sweep-parameters-garbled "a value that is no number fails" -body {
    sweep::parameters [run_folder garbled {"GAIN2    5000" "GAIN2    5ooo"}]
} -returnCodes error -match glob -result {*:8: GAIN2: not a number: 5ooo}

test sweep-parameters-short "a line without its value fails" -body {
    sweep::parameters [run_folder short {"SETTLE   0.998" "SETTLE"}]
} -returnCodes error -match glob -result {*:15: garbled line "SETTLE"}

test sweep-parameters-unknown "an unknown name fails" -body {
    sweep::parameters [run_folder unknown {"FALL2 " "FALL3 "}]
} -returnCodes error -match glob -result {*:13: unknown parameter FALL3}

test sweep-parameters-absent "a name left out fails" -body {
    sweep::parameters [run_folder absent {"HYST     0.0003\n" ""}]
} -returnCodes error -match glob -result {*model_parameters.txt: no HYST}

test sweep-parameters-twice "a name given twice fails" -body {
    sweep::parameters [run_folder twice {"W2       4" "W1       4"}]
} -returnCodes error -match glob -result {*:5: W1 given twice}

# ------------------------------------------------------------------ table ---
# Sampling deck table after each DAC level at 13 levels of +-1.2 V: an
# error of 1e-3 x after either level, and 2 mV more wherever |x| passes
# 0.7 V. A cubic fitted out to 0.8 V puts -364 uV of that step at x = 0.
proc table_text {} {
    set lines {}
    for {set index 0} {$index < 13} {incr index} {
        set x [expr {1.2 * ($index / 6.0 - 1)}]
        foreach last {1 -1} {
            set error [expr {1e-3 * $x + (abs($x) > 0.7 ? 2e-3 : 0.0)}]
            lappend lines [format "%.6g %d %.9g %.9g" $x $last [expr {$x + $error}] $error]
        }
    }
    return [join $lines \n]\n
}

# Run folder holding the table, edited by a string map
proc table_folder {name {edits {}}} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set chan [open [file join $dir model_sampling.txt] w]
    puts -nonewline $chan [string map $edits [table_text]]
    close $chan
    return $dir
}

test sweep-table-known "every line of the table" -body {
    set table [sweep::table [table_folder table_known]]
    list [llength $table] [lindex $table 0] [lindex $table end]
} -result {26 {-1.2 1 -1.1992 0.0008} {1.2 -1 1.2032 0.0032}}

test sweep-table-missing "a run folder without the table fails" -body {
    file mkdir [file join $scratch table_empty]
    sweep::table [file join $scratch table_empty]
} -returnCodes error -match glob -result {*model_sampling.txt: missing}

test sweep-table-garbled "a line short of its error fails" -body {
    sweep::table [table_folder table_garbled {"-1.2 -1 -1.1992 0.0008" "-1.2 -1 -1.1992"}]
} -returnCodes error -match glob -result {*: garbled line "-1.2 -1 -1.1992"}

test sweep-table-level "a DAC level other than 1 or -1 fails" -body {
    sweep::table [table_folder table_level {"-1.2 -1 " "-1.2 0 "}]
} -returnCodes error -match glob -result {*model_sampling.txt:2: DAC level 0, expected 1 or -1}

test sweep-values "each level's sampled error fitted over its inputs" -body {
    set parameters [sweep::parameters [run_folder values]]
    set table [sweep::table [table_folder table_values]]
    set results {}
    foreach level {-10 -5} {
        set values [sweep::values $parameters $table $level]
        lappend results [format %.4f [dict get $values AMPLITUDE]] \
            [format %.6f [dict get $values SAMPLE_HIGH1]] [expr {round([dict get $values SAMPLE_LOW0] * 1e6)}]
    }
    lappend results [dict get $values GAIN1] [dict get $values CLOCKS]
} -result {0.3795 0.001000 0 0.6748 0.001000 -364 20000 65536}

# ----------------------------------------------------------------- levels ---
test sweep-amplitude "amplitude of a level, vfs 1.2" -body {
    lmap level {0 -6.0206 -20 -100} {format %.6g [sweep::amplitude $level 1.2]}
} -result {1.2 0.6 0.12 1.2e-05}

test sweep-levels "21 levels from -100 to 0 dBFS" -body {
    set levels [sweep::levels]
    list [llength $levels] [lindex $levels 0] [lindex $levels 1] [lindex $levels end]
} -result {21 -100 -95 0}

test sweep-band "band edge in bins of each mode" -body {
    list [sweep::band audio] [sweep::band listening]
} -result {128.0 102.4}

test sweep-band-mode "an unknown mode fails" -body {
    sweep::band speech
} -returnCodes error -result {mode speech: expected one of audio, listening}

test sweep-write "comment line and one line a level" -body {
    set path [file join $scratch written.txt]
    sweep::write $path runs/tt_speed_0.0 listening {-100 -3.456 0 61.2}
    tcltest::viewFile $path
} -result "# level_dbfs sndr_db, model in the listening mode (fs 2.56 MHz, band 4 kHz),\
parameters of runs/tt_speed_0.0\n -100    -3.46\n    0    61.20"

file delete -force $scratch
cleanupTests
