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

# --------------------------------------------------------------- schedules ---
# Ideal v1 after each clock of a schedule at b1 = 0.5, vfs = 1.2
proc track {clocks start} {
    set v1 $start
    set result {}
    foreach clock $clocks {
        lassign $clock x y
        set v1 [expr {$v1 + 0.5 * ($x - $y * 1.2)}]
        lappend result $v1
    }
    return $result
}

proc polynomial {coefficients x} {
    lassign $coefficients a0 a1 a2 a3
    expr {$a0 + $a1 * $x + $a2 * $x * $x + $a3 * $x * $x * $x}
}

proc peak {values} {
    tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]
}

test model-schedule-sampling "every level once after each DAC level, v1 within the swing" -body {
    set clocks [model::sampling_schedule 0.5 1.2 13 0.9]
    set samples {}
    set last 1
    foreach clock $clocks {
        lassign $clock x y
        lappend samples [format "%.2f %d" $x $last]
        set last $y
    }
    set wanted {}
    for {set index 0} {$index < 13} {incr index} {
        set x [format %.2f [expr {0.2 * $index - 1.2}]]
        lappend wanted "$x 1" "$x -1"
    }
    list [llength $clocks] [expr {[lsort $samples] eq [lsort $wanted]}] \
        [expr {[peak [track $clocks 0.0]] <= 0.9 + 1e-12}]
} -result {26 1 1}

test model-schedule-swing "a swing too small for the levels fails" -body {
    model::sampling_schedule 0.5 1.2 13 0.2
} -returnCodes error -result {no sampling schedule keeps v1 within 0.2 V}

test model-schedule-steps "steps of both signs from both ends of the swing" -body {
    set clocks [model::step_schedule 1.2 {-0.5 -0.25 0 0.25 0.5 0.75}]
    set v1 [track $clocks 0.0]
    set sizes [lsort -unique [lmap clock $clocks {
        lassign $clock x y
        format %.3f [expr {0.5 * ($x - $y * 1.2)}]
    }]]
    set starts [concat 0.0 [lrange $v1 0 end-1]]
    set full {}
    foreach clock $clocks start $starts {
        if {abs(0.5 * ([lindex $clock 0] - [lindex $clock 1] * 1.2)) > 0.899} {
            lappend full [format "%+.1f %+.1f" $start [expr {0.5 * ([lindex $clock 0] - [lindex $clock 1] * 1.2)}]]
        }
    }
    list [llength $clocks] [llength $sizes] [lsort -unique $full] [format %.3f [peak $v1]] \
        [format %.3f [lindex $v1 end]]
} -result {24 12 {{+0.0 +0.9} {+0.0 -0.9} {+0.9 -0.9} {-0.9 +0.9}} 0.900 0.000}

test model-schedule-warmup "the warm-up takes back the ramp's step and ends after y = +1" -body {
    set clocks [model::warmup 12 1.2]
    list [llength $clocks] [lindex $clocks end 1] [format %.6f [peak [track $clocks -0.6]]]
} -result {12 1 0.000000}

test model-schedule-short "a warm-up of one clock fails" -body {
    model::warmup 1 1.2
} -returnCodes error -result {warm-up of 1 clocks: needs 2 or more}

# v1 after the opening clock, with its sampled error after y = +1
proc opened {start clock sampling} {
    lassign $clock x y
    set error [polynomial [lmap power {0 1 2 3} {dict get $sampling SAMPLE_HIGH$power}] $x]
    expr {$start + 0.5 * ($x + $error - $y * 1.2)}
}

test model-schedule-opening "the opening clock takes v1 of either sign to 0" -body {
    set sampling [dict create SAMPLE_HIGH0 0.03 SAMPLE_HIGH1 -0.04 SAMPLE_HIGH2 0.002 SAMPLE_HIGH3 -0.003]
    set results {}
    foreach start {-0.137 0.05} {
        set clock [model::opening $start 0.5 1.2 $sampling]
        lappend results [lindex $clock 1] [expr {abs([opened $start $clock $sampling]) < 1e-9}]
    }
    set results
} -result {-1 1 1 1}

test model-schedule-opening-range "v1 that no input can take back fails" -body {
    model::opening 1.3 0.5 1.2 [dict create SAMPLE_HIGH0 0 SAMPLE_HIGH1 0 SAMPLE_HIGH2 0 SAMPLE_HIGH3 0]
} -returnCodes error -result {v1 of 1.300 V after the warm-up needs x = -1.400 V, outside +-1.2 V}

test model-schedule-write "schedule include of three clocks" -body {
    set path [file join $scratch schedule.inc]
    model::write_schedule $path {{0.0 -1} {1.2 1} {-0.6 -1}} 2
    set lines [split [string trim [tcltest::viewFile $path]] \n]
    list [lrange $lines 0 1] [lindex $lines 2] [lindex $lines 4] [lindex $lines 8] [llength $lines]
} -result {{{.param clocks = 3} {.param warm   = 2}} {vinp inps vcms pwl(0 0} {+ {t1 + 2 * tclk - tclk / 4} 0.6 {t1 + 2 * tclk - tclk / 4 + 1n} -0.3)} {vctlp ctlps vcms pwl(0 {-control / 2}} 14}

test model-schedule-expected "rows of each deck after the warm-up" -body {
    set clocks {{0.0 -1} {1.2 1} {-0.6 -1} {0.3 1}}
    list [model::expected $clocks 2 sampling] [model::expected $clocks 2 step]
} -result {{{-0.6 1} {0.3 -1}} {{-0.6 -1} {0.3 1}}}

# ------------------------------------------------------------------ plates ---
set plates_case [file join $here cases model_plates.spice]

test model-plates-known "plates of Cs1 by connectivity" -body {
    set leaves [cutgates::flatten [cutgates::read $plates_case] integ1]
    model::plates $leaves
} -result {topp stp bottomp sbp topn stn bottomn sbn}

test model-plates-missing "a side without Cs1 between its plates fails" -body {
    set text [string map {"xcsn   stn sbn" "xcsn   stn vcm"} [tcltest::viewFile $plates_case]]
    set leaves [cutgates::flatten [cutgates::read [write_file [file join $scratch plates.spice] $text\n]] integ1]
    model::plates $leaves
} -returnCodes error -result {no capacitor between stn and sbn, the plates of Cs1 on side n}

test model-plates-probes "probe include names the nets inside xdut" -body {
    set path [file join $scratch probe.inc]
    model::write_probes $path {topp stp bottomp sbp}
    string trim [tcltest::viewFile $path]
} -result ".control\nset topp = xdut.stp\nset bottomp = xdut.sbp\n.endc"

# ---------------------------------------------------------------- sampling ---
# Errors e = a0 + a1 x + a2 x^2 + a3 x^3 with one polynomial after each
# DAC level, on the clocks of the sampling schedule
set sampling_clocks [concat [model::warmup 4 1.2] [model::sampling_schedule 0.5 1.2 13 0.9]]
set sampling_rows [model::expected $sampling_clocks 4 sampling]

proc sampling_lines {rows high low} {
    set lines {}
    foreach row $rows {
        lassign $row x last
        set error [polynomial [expr {$last > 0 ? $high : $low}] $x]
        lappend lines "$x $last [expr {$x + $error}] $error"
    }
    return [join $lines \n]\n
}

set sampling_high {2e-4 -1.5e-3 0 4e-4}
set sampling_low  {-6e-4 -2.5e-3 3e-4 -8e-4}

test model-sampling-known "linear and cubic parts after each DAC level" -body {
    set path [write_file [file join $scratch sampling.txt] \
        [sampling_lines $sampling_rows $sampling_high $sampling_low]]
    set result [model::sampling $path $sampling_rows]
    set checks {}
    foreach power {0 1 2 3} {
        lappend checks [near [dict get $result SAMPLE_HIGH$power] [lindex $sampling_high $power] 1e-9] \
            [near [dict get $result SAMPLE_LOW$power] [lindex $sampling_low $power] 1e-9]
    }
    lassign [dict get $result worst_low] x error
    list $checks [format "%.1f %.6f" $x $error] [expr {[dict get $result rms] < 1e-12}]
} -result {{1 1 1 1 1 1 1 1} {1.2 -0.004550} 1}

# A sample that settles a share e(x) short of x, with e rising steeply
# toward full scale: HIGH(x) = e (vfs - x) and LOW(x) = -e (vfs + x). With
# the bit before +1 at p = (1 + x/vfs)/2 of the clocks, the static error
# S = p HIGH + (1 - p) LOW is zero at every x, so the fits must give S
# within 20 uV over the +-0.6 V of the -6 dBFS sine.
test model-sampling-steep "steep error toward full scale: static error within 20 uV over +-0.6 V" -body {
    set lines {}
    foreach row $sampling_rows {
        lassign $row x last
        set share [expr {2e-3 * (1 + 4 * ($x / 1.2) ** 6)}]
        set error [expr {$share * ($last * 1.2 - $x)}]
        lappend lines "$x $last [expr {$x + $error}] $error"
    }
    set path [write_file [file join $scratch sampling_steep.txt] [join $lines \n]\n]
    set result [model::sampling $path $sampling_rows]
    set high [lmap power {0 1 2 3} {dict get $result SAMPLE_HIGH$power}]
    set low [lmap power {0 1 2 3} {dict get $result SAMPLE_LOW$power}]
    set worst 0.0
    for {set step -60} {$step <= 60} {incr step} {
        set x [expr {$step / 100.0}]
        set p [expr {(1 + $x / 1.2) / 2}]
        set static [expr {$p * [polynomial $high $x] + (1 - $p) * [polynomial $low $x]}]
        set worst [expr {max($worst, abs($static))}]
    }
    expr {$worst <= 20e-6 ? "within" : [format "%.1f uV" [expr {$worst * 1e6}]]}
} -result within

# The table of model-sampling-known with 1 mV more after either level
# wherever |x| passes 0.7 V
proc sampling_bent {} {
    set lines {}
    foreach line [split [string trim [sampling_lines $::sampling_rows $::sampling_high $::sampling_low]] \n] {
        lassign $line x last sampled error
        set extra [expr {abs($x) > 0.7 ? 1e-3 : 0.0}]
        lappend lines [list $x $last [expr {$sampled + $extra}] [expr {$error + $extra}]]
    }
    return $lines
}

test model-sampling-reach "levels fitted: the first at or beyond the reach, seven at least" -body {
    lmap reach {0.01 0.6 0.675 1.2} {dict get [model::sampling_fit [sampling_bent] $reach] reach}
} -result {0.600000 0.600000 0.800000 1.200000}

test model-sampling-outside "levels beyond the reach leave the fit alone, not the worst errors" -body {
    set results {}
    foreach reach {0.6 1.2} {
        set result [model::sampling_fit [sampling_bent] $reach]
        set exact 1
        foreach power {0 1 2 3} {
            set exact [expr {$exact && [near [dict get $result SAMPLE_HIGH$power] [lindex $::sampling_high $power] 1e-9]
                && [near [dict get $result SAMPLE_LOW$power] [lindex $::sampling_low $power] 1e-9]}]
        }
        lassign [dict get $result worst_low] x error
        lappend results $exact [format "%.1f %.6f" $x $error]
    }
    set results
} -result {1 {-1.2 0.005214} 0 {-1.2 0.005214}}

test model-sampling-beyond "a reach beyond the table fails" -body {
    model::sampling_fit [sampling_bent] 1.3
} -returnCodes error -result {sampling table reaches 1.200000 V, short of the 1.3 V of the run}

test model-sampling-missing "a missing table fails" -body {
    model::sampling [file join $scratch none.txt] $sampling_rows
} -returnCodes error -match glob -result {*none.txt: missing}

test model-sampling-short "a table one line short fails" -body {
    set lines [lrange [split [string trim [sampling_lines $sampling_rows $sampling_high $sampling_low]] \n] 0 end-1]
    set path [write_file [file join $scratch sampling_short.txt] [join $lines \n]\n]
    model::sampling $path $sampling_rows
} -returnCodes error -match glob -result {*25 lines, expected 26}

test model-sampling-garbled "a nan and a short line fail" -body {
    set results {}
    foreach {index text} {3 "0.6 -1 nan -1e-3" 5 "0.6 -1 0.599"} {
        set lines [split [string trim [sampling_lines $sampling_rows $sampling_high $sampling_low]] \n]
        lset lines $index $text
        set path [write_file [file join $scratch sampling_garbled.txt] [join $lines \n]\n]
        catch {model::sampling $path $sampling_rows} message
        lappend results [string range $message [string first ": " $message] end]
    }
    set results
} -result {{: not a number: nan} {: garbled line "0.6 -1 0.599"}}

test model-sampling-level "a DAC level the schedule did not ask for fails" -body {
    set lines [split [string trim [sampling_lines $sampling_rows $sampling_high $sampling_low]] \n]
    lset lines 0 [lreplace [lindex $lines 0] 1 1 [expr {-[lindex $lines 0 1]}]]
    set path [write_file [file join $scratch sampling_level.txt] [join $lines \n]\n]
    model::sampling $path $sampling_rows
} -returnCodes error -match glob -result {*:1: DAC level -1, expected 1}

# ---------------------------------------------------------------- settling ---
# Clocks of the step schedule from v1 = 0 at b1 = 0.5, vfs = 1.2, with a
# sampled error of 0.1 % of x and the leak of an OTA gain falling by 10 %
# at 0.9 V, transferred as offset + settle d + bend d^2 - slew d^3 plus
# dac times y. v1 is read with feedthrough times that clock's x added, and
# x holds after the last clock.
set step_clocks [concat [model::warmup 2 1.2] [model::step_schedule 1.2 {-0.5 -0.25 0 0.25 0.5 0.75}]]
set step_rows [model::expected $step_clocks 2 step]

proc step_lines {rows parameters {start 0.0} {gain 2000} {feedthrough 0.0} {dac 0.0}} {
    lassign $parameters offset settle bend slew
    set v1 $start
    set lines {}
    foreach row $rows next [lrange $rows 1 end] {
        lassign $row x y
        set following [expr {$next eq "" ? $x : [lindex $next 0]}]
        set sampled [expr {1.001 * $x}]
        set d [expr {0.5 * ($sampled - $y * 1.2)}]
        set leak [expr {0.5 / ($gain * (1 - 0.1 * ($v1 / 0.9) ** 2))}]
        set after [expr {$v1 * (1 - $leak) + $offset + $settle * $d + $bend * $d * $d - $slew * $d * $d * $d
                         + $dac * $y}]
        lappend lines "$x $y $sampled [expr {$v1 + $feedthrough * $x}] [expr {$after + $feedthrough * $following}]"
        set v1 $after
    }
    return [join $lines \n]\n
}

set step_known {1e-4 0.995 2e-3 4e-3}

test model-settling-known "offset, gain, bend and slew of known steps" -body {
    set path [write_file [file join $scratch step.txt] [step_lines $step_rows $step_known]]
    set result [model::settling $path $step_rows 0.5 1.2 {2000 0.1 0.9}]
    set checks {}
    foreach name {STEP_OFFSET SETTLE BEND SLEW feedthrough STEP_LEVEL} value [concat $step_known 0 0] {
        lappend checks [near [dict get $result $name] $value 1e-9]
    }
    list $checks [expr {[dict get $result rms] < 1e-12}]
} -result {{1 1 1 1 1 1} 1}

test model-settling-linear "x read with v1 and a DAC level term are no slew" -body {
    set path [write_file [file join $scratch step_linear.txt] \
        [step_lines $step_rows $step_known 0.0 1e12 -2e-4 9e-5]]
    set result [model::settling $path $step_rows 0.5 1.2 {1e12 0 0.9}]
    set checks {}
    foreach name {STEP_OFFSET SETTLE BEND SLEW feedthrough STEP_LEVEL} value [concat $step_known -2e-4 9e-5] {
        lappend checks [near [dict get $result $name] $value 1e-9]
    }
    set checks
} -result {1 1 1 1 1 1}

test model-settling-ends "steps that miss an end of the swing fail" -body {
    set path [write_file [file join $scratch step_ends.txt] [step_lines $step_rows $step_known -0.6]]
    model::settling $path $step_rows 0.5 1.2 {2000 0.1 0.9}
} -returnCodes error -match glob -result {*: v1 starts from -1.487 to 0.295 V, not from both ends of +-0.900 V}

test model-settling-sizes "fewer than seven step sizes fail" -body {
    set clocks [concat [model::warmup 2 1.2] [model::step_schedule 1.2 {-0.5 0.5}]]
    set rows [model::expected $clocks 2 step]
    set path [write_file [file join $scratch step_sizes.txt] [step_lines $rows $step_known]]
    model::settling $path $rows 0.5 1.2 {2000 0.1 0.9}
} -returnCodes error -match glob -result {*4 step sizes, expected at least 7}

test model-settling-short "a step table one line short fails" -body {
    set lines [lrange [split [string trim [step_lines $step_rows $step_known]] \n] 0 end-1]
    set path [write_file [file join $scratch step_short.txt] [join $lines \n]\n]
    model::settling $path $step_rows 0.5 1.2 {2000 0.1 0.9}
} -returnCodes error -match glob -result {*23 lines, expected 24}

test model-settling-garbled "a garbled step line fails" -body {
    set lines [split [string trim [step_lines $step_rows $step_known]] \n]
    lset lines 7 "0.3 -1 0.3003 inf 0.5"
    set path [write_file [file join $scratch step_garbled.txt] [join $lines \n]\n]
    model::settling $path $step_rows 0.5 1.2 {2000 0.1 0.9}
} -returnCodes error -match glob -result {*not a number: inf}

test model-settling-missing "a missing step table fails" -body {
    model::settling [file join $scratch none.txt] $step_rows 0.5 1.2 {2000 0.1 0.9}
} -returnCodes error -match glob -result {*none.txt: missing}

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
    set command [loop::compile $dir [dict merge $parameters {DC 0.6 CLOCKS 288}]]
    set run [loop::simulate $command $dir 1 0 1]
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
