# ----------------------------------------------------------------------------
# model.test    known answers and bad inputs for the model parameters
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts agree.tcl]

set scratch [file join [temporaryDirectory] model_scratch]
file mkdir $scratch

proc write_file {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
    return $path
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------- numbers ---
test model-number-scales "suffixes of SPICE numbers" -body {
    list [cutgates::number 18.2u] [cutgates::number 1meg] [cutgates::number 4.5e-3] [cutgates::number 2p]
} -result {1.82e-5 1000000.0 0.0045 2e-12}

test model-number-garbled "a word that is no number fails" -body {
    cutgates::number 18.2um
} -returnCodes error -result {not a number: 18.2um}

# ------------------------------------------------------------------ ratios ---
set ratios_case [file join $here cases model_ratios.spice]

test model-ratios-known "ratios of the small netlist" -body {
    set ratios [model::ratios $ratios_case]
    list [format %.6f [dict get $ratios b1]] [format %.6f [dict get $ratios b2]] \
        [format %.6f [dict get $ratios w1]] [format %.6f [dict get $ratios w2]] \
        [expr {[dict get $ratios cs1] / [model::capacitance [dict create name c rest {cap_cmim w=10u l=10u m=2}]]}]
} -result {0.500000 0.333333 3.000000 2.000000 1.0}

test model-ratios-sides "unequal sides fail" -body {
    set text [string map {"xcsn0 topn inn cap_cmim w=10u l=10u m=2" "xcsn0 topn inn cap_cmim w=10u l=10u m=3"} \
        [tcltest::viewFile $ratios_case]]
    model::ratios [write_file [file join $scratch sides.spice] $text\n]
} -returnCodes error -match glob -result {integ1: the two sides differ*}

test model-ratios-phase "a sampling switch on the wrong phase fails" -body {
    set text [string map {"x1 p2e topp vgp vss sw" "x1 p1 topp vgp vss sw"} [tcltest::viewFile $ratios_case]]
    model::ratios [write_file [file join $scratch phase.spice] $text\n]
} -returnCodes error -match glob -result {0 nets switched by p2e onto vgp}

test model-ratios-missing "a missing netlist fails" -body {
    model::ratios [file join $scratch none.spice]
} -returnCodes error -match glob -result {*missing}

# -------------------------------------------------------------------- gain ---
# A(v) = 1000 (1 - 0.1 (v/0.9)^2), read at the deck's levels. Linear
# interpolation between 0.8 and 1.0 V reads the fall about 1 % high.
proc gain_levels {fall_plus fall_minus} {
    set levels {-1.2 -1.0 -0.8 -0.6 -0.4 -0.2 0 0.2 0.4 0.6 0.8 1.0 1.2}
    set lines {}
    foreach level $levels {
        set output [expr {-$level}]
        set fall [expr {$output > 0 ? $fall_plus : $fall_minus}]
        set gain1 [expr {1000 * (1 - $fall * pow($output / 0.9, 2))}]
        set gain2 [expr {300 * (1 - 0.02 * pow($output / 0.5, 2))}]
        lappend lines "$level $gain1 $gain2"
    }
    return [join $lines \n]\n
}

test model-gain-known "gain and fall of a parabola" -body {
    set dir [file join $scratch gain]
    file mkdir $dir
    write_file [file join $dir model_gain.txt] [gain_levels 0.1 0.1]
    write_file [file join $dir model_unit.txt] "unit_f 5e-13\n"
    set gains [model::gains $dir]
    list [near [dict get $gains gain1] 1000 1e-9] [near [dict get $gains fall1] 0.1 0.002] \
        [near [dict get $gains gain2] 300 1e-9] [near [dict get $gains fall2] 0.02 0.002] \
        [dict get $gains unit_f]
} -result {1 1 1 1 5e-13}

test model-gain-ends "unequal ends give their mean in both orders" -body {
    set results {}
    foreach {plus minus} {0.2 0.1 0.1 0.2} {
        set dir [file join $scratch gain_$plus]
        file mkdir $dir
        write_file [file join $dir model_gain.txt] [gain_levels $plus $minus]
        write_file [file join $dir model_unit.txt] "unit_f 5e-13\n"
        lappend results [format %.3f [dict get [model::gains $dir] fall1]]
    }
    set results
} -result {0.152 0.152}

test model-gain-garbled "a garbled gain line fails" -body {
    set dir [file join $scratch gain_garbled]
    file mkdir $dir
    set lines [split [string trim [gain_levels 0.1 0.1]] \n]
    lset lines 3 "-0.6 nan 300"
    write_file [file join $dir model_gain.txt] [join $lines \n]\n
    write_file [file join $dir model_unit.txt] "unit_f 5e-13\n"
    model::gains $dir
} -returnCodes error -match glob -result {*not a number: nan}

test model-gain-missing "a missing unit capacitance fails" -body {
    set dir [file join $scratch gain_nounit]
    file mkdir $dir
    write_file [file join $dir model_gain.txt] [gain_levels 0.1 0.1]
    model::gains $dir
} -returnCodes error -match glob -result {*model_unit.txt: missing}

test model-gain-short "a sweep that misses the swing fails" -body {
    set dir [file join $scratch gain_short]
    file mkdir $dir
    write_file [file join $dir model_gain.txt] "-0.4 990 299\n-0.2 998 299\n0 1000 300\n0.2 998 299\n0.4 990 299\n"
    write_file [file join $dir model_unit.txt] "unit_f 5e-13\n"
    model::gains $dir
} -returnCodes error -result {no gain at 0.9 V in the sweep}

# ---------------------------------------------------------------- settling ---
# Steps of b1 (x - vfs) at b1 = 0.5, vfs = 1.2, transferred as
# d (settle - slew d^2) plus a fixed 1 mV
proc step_lines {settle slew} {
    set lines {}
    foreach input {-0.6 -0.3 0 0.3 0.6} {
        set ideal [expr {0.5 * ($input - 1.2)}]
        set before [expr {0.01 * $input}]
        set after [expr {$before + $ideal * ($settle - $slew * $ideal * $ideal) + 1e-3}]
        lappend lines "$input $before $after"
    }
    return [join $lines \n]\n
}

test model-settling-known "settle, slew and offset of known steps" -body {
    set dir [file join $scratch step]
    file mkdir $dir
    write_file [file join $dir model_step.txt] [step_lines 0.99 0.05]
    set result [model::settling $dir 0.5 1.2]
    list [near [dict get $result settle] 0.99 1e-9] [near [dict get $result slew] 0.05 1e-9] \
        [near [dict get $result offset] -2e-3 1e-9]
} -result {1 1 1}

test model-settling-linear "an error linear in x is no slew" -body {
    set dir [file join $scratch step_linear]
    file mkdir $dir
    set lines {}
    foreach input {-0.6 -0.3 0 0.3 0.6} {
        set ideal [expr {0.5 * ($input - 1.2)}]
        lappend lines "$input 0 [expr {$ideal - 2.7e-4 + 1.8e-3 * $ideal}]"
    }
    write_file [file join $dir model_step.txt] [join $lines \n]\n
    set result [model::settling $dir 0.5 1.2]
    list [near [dict get $result settle] 1.0018 1e-9] [near [dict get $result slew] 0 1e-9]
} -result {1 1}

test model-settling-count "four steps fail" -body {
    set dir [file join $scratch step_four]
    file mkdir $dir
    write_file [file join $dir model_step.txt] [join [lrange [split [step_lines 1 0] \n] 0 3] \n]\n
    model::settling $dir 0.5 1.2
} -returnCodes error -match glob -result {*4 steps, expected 5}

test model-settling-garbled "a garbled step fails" -body {
    set dir [file join $scratch step_garbled]
    file mkdir $dir
    set lines [split [string trim [step_lines 1 0]] \n]
    lset lines 2 "0 0.01"
    write_file [file join $dir model_step.txt] [join $lines \n]\n
    model::settling $dir 0.5 1.2
} -returnCodes error -match glob -result {*garbled line*}

# ------------------------------------------------------------------- agree ---
test agree-difference-orders "model too low and too high" -body {
    list [format %.4f [agree::difference 0.47 0.5]] [format %.4f [agree::difference 0.53 0.5]] \
        [format %.4f [agree::difference 0.5 0.4921875]]
} -result {0.0300 0.0300 0.0078}

test agree-difference-garbled "a mean off the scale fails" -body {
    agree::difference 0.5 1.5
} -returnCodes error -result {mean 1.5 is not on the +-1 scale}

test agree-model-mean "the model at half scale with ideal parameters" -body {
    set parameters [dict create B1 0.5 B2 0.5 W0 1.0 W1 4.0 W2 4.0 VFS 1.2 GAIN1 1e12 GAIN2 1e12 OFFSET 0 HYST 0]
    format %.4f [agree::model_mean $scratch $parameters]
} -result {0.5000}

# ----------------------------------------------------------- model runs ---
test model-starts "distinct seeds and phases within half a period" -body {
    set starts [loop::starts 8]
    list [llength $starts] [llength [lsort -unique [lmap start $starts {lindex $start 0}]]] \
        [expr {[tcl::mathfunc::max {*}[lmap start $starts {lindex $start 1}]] < acos(-1)}] \
        [lindex $starts 0 1]
} -result {8 8 1 0.0}

# Short records: 4096 clocks, 3 runs, a band of 32 bins, so the third
# harmonic of the 7-bin sine is in band. A transfer d (1 - s d^2) with
# d = b1 (x - y vfs) leaves in band 2 s b1^2 x^3 referred to the input, a
# third harmonic of 2 s b1^2 A^3/4 (9.11e-7 V^2 at s = 0.05, A = 0.6 V),
# and a group whose parameters equal the base's must read exactly zero.
test model-contributions-known "a slewing transfer's third harmonic, an idle group at zero" -body {
    set saved [list $model::clocks $model::runs]
    set model::clocks 4096
    set model::runs 3
    set parameters [dict create B1 0.5 B2 0.5 W0 1.0 W1 4.0 W2 4.0 VFS 1.2 \
        GAIN1 1e12 GAIN2 1e12 FALL1 0 FALL2 0 SWING1 1 SWING2 1 \
        STEP_OFFSET 0 SETTLE 1 BEND 0 SLEW 0.05 OFFSET 0 HYST 0 KTC_RMS 1e-3 OTA_RMS 0]
    lassign [model::contributions [file join $scratch contributions] $parameters 32] figures full
    lassign $saved model::clocks model::runs
    set harmonic [expr {(2 * 0.05 * 0.25 * 0.6 ** 3 / 4) ** 2 / 2}]
    dict with figures {}
    list [near [expr {$settling_v2 / $harmonic}] 1 0.2] [expr {$settling_v2 > 4 * $settling_error_v2}] \
        $quantizer_v2 $quantizer_error_v2 $sampling_v2 [format %.5g $kt_c_v2] [dict get $full runs]
} -result {1 1 0.0 0.0 0.0 1.5625e-08 3}

# ------------------------------------------------------------- one step ---
# The model's own trajectory, from a traced run at half scale
proc own_trajectory {dir parameters} {
    set image [loop::compile $dir [dict merge $parameters {DC 0.6 CLOCKS 288}]]
    set run [loop::simulate $image $dir 1 0 1]
    set states [lmap state [dict get $run states] {lrange $state 1 2}]
    set bits [lmap state [dict get $run states] {lindex $state 3}]
    list $states $bits
}

set ideal [dict create B1 0.5 B2 0.5 W0 1.0 W1 4.0 W2 4.0 VFS 1.2 GAIN1 2e4 GAIN2 5e3 \
    SETTLE 0.998 SLEW 0.001 SAMPLE_HIGH1 -1e-3 SAMPLE_LOW1 -2e-3]

# 87 uV is the limit of the agree_step row
test agree-residual-own "the model's own trajectory leaves no residual" -body {
    lassign [own_trajectory [file join $scratch own] $ideal] states bits
    lassign [agree::residuals [file join $scratch own] $ideal 0.6 $states $bits 33 288] first second
    list [expr {[lindex [agree::spread $first] 1] < 1e-9}] [expr {[lindex [agree::spread $second] 1] < 1e-9}] \
        [llength $first]
} -result {1 1 255}

test agree-residual-slip "bits one clock late fail" -body {
    lassign [own_trajectory [file join $scratch slip] $ideal] states bits
    set late [linsert [lrange $bits 0 end-1] 0 [lindex $bits 0]]
    lassign [agree::residuals [file join $scratch slip] $ideal 0.6 $states $late 33 288] first
    expr {[lindex [agree::spread $first] 1] > 87e-6}
} -result 1

test agree-residual-b1 "a doubled b1 fails" -body {
    lassign [own_trajectory [file join $scratch double] $ideal] states bits
    set doubled [dict replace $ideal B1 1.0]
    lassign [agree::residuals [file join $scratch double] $doubled 0.6 $states $bits 33 288] first
    expr {[lindex [agree::spread $first] 1] > 87e-6}
} -result 1

test agree-spread-known "mean and rms about it" -body {
    lmap value [agree::spread {1.0 3.0 5.0 7.0}] {format %.4f $value}
} -result {4.0000 2.2361}

test agree-states-missing "a run without its states fails" -body {
    agree::states [file join $scratch nowhere]
} -returnCodes error -match glob -result {*dc_states.txt: missing}

test agree-states-gap "a clock left out fails" -body {
    set dir [file join $scratch gap]
    file mkdir $dir
    write_file [file join $dir dc_states.txt] " clock fall v1 v2\n 1 1e-6 0.1 0.2\n 2 1.1e-6 0.1 0.2\n 4 1.3e-6 0.1 0.2\n"
    agree::states $dir
} -returnCodes error -match glob -result {*clock 4 where 3 was expected}

test agree-states-nan "a state that is not a number fails" -body {
    set dir [file join $scratch nan]
    file mkdir $dir
    write_file [file join $dir dc_states.txt] " clock fall v1 v2\n 1 1e-6 0.1 0.2\n 2 1.1e-6 nan 0.2\n 3 1.2e-6 0.1 0.2\n"
    agree::states $dir
} -returnCodes error -match glob -result {*clock 2: not a number: nan}

test agree-residual-range "clocks beyond the states fail" -body {
    agree::residuals $scratch $ideal 0.6 {{0 0} {0 0} {0 0}} {1 1 1} 2 4
} -returnCodes error -result {clocks 2 to 4 outside the 3 states and 3 bits}

file delete -force $scratch
cleanupTests
