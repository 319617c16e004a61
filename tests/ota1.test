# ----------------------------------------------------------------------------
# ota1.test    loop gain, devices and bad results for ota1.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts ota1.tcl]

set cases [file join $here cases]
set scratch [file join [temporaryDirectory] ota1_scratch]
file mkdir $scratch

# ------------------------------------------------------------ known loop ---
# An amplifier A(s) = -A0 / ((1 + s/p1)(1 + s/p2)) from the gate node g to
# its output o, Ci from o to the network node n, Cs from n to ground and Cg
# from g to ground, with the cut source from n to g and the current
# injected at g. Its return ratio is A(s) Ci / (Ci + Cs + Cg).
set pi [expr {acos(-1)}]
set frequencies {}
for {set k 0} {$k <= 180} {incr k} {
    lappend frequencies [expr {pow(10, $k / 20.0)}]
}

proc amplifier_gain {frequency a0 p1 p2} {
    set x1 [expr {$frequency / $p1}]
    set x2 [expr {$frequency / $p2}]
    ota1::cdiv [list $a0 0] [list [expr {1 - $x1 * $x2}] [expr {$x1 + $x2}]]
}

# Node voltage of the gate side and current through the cut source
proc probe {frequency a0 p1 p2 ci cs cg source injected} {
    set w [expr {2 * acos(-1) * $frequency}]
    set a [amplifier_gain $frequency $a0 $p1 $p2]
    set yi [list 0 [expr {$w * $ci}]]
    set ys [list 0 [expr {$w * $cs}]]
    set yg [list 0 [expr {$w * $cg}]]
    set ayi [ota1::cmul $a $yi]
    set total [list [expr {[lindex $yg 0] + [lindex $yi 0] + [lindex $ayi 0] + [lindex $ys 0]}] \
                    [expr {[lindex $yg 1] + [lindex $yi 1] + [lindex $ayi 1] + [lindex $ys 1]}]]
    set drive [list [expr {$injected - $source * ([lindex $yg 0] + [lindex $ayi 0])}] \
                    [expr {-$source * ([lindex $yg 1] + [lindex $ayi 1])}]]
    set net [ota1::cdiv $drive $total]
    set gate [list [expr {[lindex $net 0] + $source}] [lindex $net 1]]
    set load [ota1::cmul $yg $gate]
    set current [list [expr {$injected - [lindex $load 0]}] [expr {-[lindex $load 1]}]]
    return [list $gate $current]
}

# Both run files of the known loop
proc write_loop {dir a0 p1 p2 {ci 6e-12} {cs 1e-12} {cg 3e-12}} {
    file mkdir $dir
    set voltage [open [file join $dir voltage.txt] w]
    set current [open [file join $dir current.txt] w]
    puts $voltage " frequency v_re v_im i_re i_im"
    puts $current " frequency v_re v_im i_re i_im"
    foreach frequency $::frequencies {
        lassign [probe $frequency $a0 $p1 $p2 $ci $cs $cg 1 0] v i
        puts $voltage " $frequency [join $v { }] [join $i { }]"
        lassign [probe $frequency $a0 $p1 $p2 $ci $cs $cg 0 1] v i
        puts $current " $frequency [join $v { }] [join $i { }]"
    }
    close $voltage
    close $current
    return [list [file join $dir voltage.txt] [file join $dir current.txt]]
}

# Phase margin of the known loop by bisection on its exact magnitude
proc expected_margin {a0 p1 p2 beta} {
    set low 1.0
    set high 1e9
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 * $beta / sqrt((1 + pow($middle / $p1, 2)) * (1 + pow($middle / $p2, 2)))}]
        if {$magnitude > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase [expr {-(atan($low / $p1) + atan($low / $p2)) * 180 / acos(-1)}]
    return [list $low [expr {180 + $phase}]]
}

# 80 dB amplifier, feedback factor 0.6, so 75.56 dB of loop gain
test ota1-loop-known "gain, unity-gain frequency and margin of a known loop" -body {
    lassign [write_loop [file join $scratch known] 1e4 1e3 10e6] voltage current
    set result [ota1::pair $voltage $current]
    lassign [expected_margin 1e4 1e3 10e6 0.6] ugf pm
    list [expr {abs([dict get $result gain_db] - 20 * log10(6000)) < 0.02}] \
         [expr {abs([dict get $result ugf] / $ugf - 1) < 0.01}] \
         [expr {abs([dict get $result pm] - $pm) < 0.3}] \
         [expr {$pm > 45 && $pm < 75}]
} -result {1 1 1 1}

test ota1-loop-beta "a feedback factor halved lowers the loop gain by 6 dB" -body {
    lassign [write_loop [file join $scratch half] 1e4 1e3 10e6 3e-12 4e-12 3e-12] voltage current
    set result [ota1::pair $voltage $current]
    expr {abs([dict get $result gain_db] - 20 * log10(3000)) < 0.02}
} -result 1

test ota1-loop-margin "a second pole nearer lowers the margin as predicted" -body {
    lassign [write_loop [file join $scratch near] 1e4 1e3 3e6] voltage current
    set result [ota1::pair $voltage $current]
    lassign [expected_margin 1e4 1e3 3e6 0.6] ugf pm
    list [expr {abs([dict get $result pm] - $pm) < 0.3}] [expr {$pm < 40}]
} -result {1 1}

test ota1-loop-sign "an amplifier of the wrong sign fails" -body {
    lassign [write_loop [file join $scratch sign] -1e4 1e3 10e6] voltage current
    ota1::pair $voltage $current
} -returnCodes error -match glob -result {*is not negative feedback}

test ota1-loop-low "a loop below 0 dB everywhere fails" -body {
    lassign [write_loop [file join $scratch low] 1.2 1e3 10e6] voltage current
    ota1::pair $voltage $current
} -returnCodes error -match glob -result {the loop gain at 10* dB}

test ota1-loop-no-crossing "a loop that never falls through 0 dB fails" -body {
    set values [lmap frequency $frequencies {list 1e3 0}]
    ota1::loop $frequencies $values
} -returnCodes error -result {the loop gain never falls through 0 dB}

# OTA gain from its outputs over its gates
proc write_gain {path gain} {
    set chan [open $path w]
    puts $chan " frequency gain_re gain_im"
    foreach frequency $::frequencies {
        lassign [amplifier_gain $frequency $gain 1e3 10e6] re im
        puts $chan " $frequency $re $im"
    }
    close $chan
}

test ota1-amplifier "80 dB read from the gain columns" -body {
    write_gain [file join $scratch gain.txt] 1e4
    format %.2f [ota1::amplifier [file join $scratch gain.txt]]
} -result 80.00

test ota1-amplifier-sign "an inverted OTA gain fails" -body {
    write_gain [file join $scratch gain.txt] -1e4
    ota1::amplifier [file join $scratch gain.txt]
} -returnCodes error -result {the OTA gain at 10.0 Hz is not positive}

# ------------------------------------------------------- bad run files ---
test ota1-garbled "a garbled row fails" -body {
    lassign [write_loop [file join $scratch garbled] 1e4 1e3 10e6] voltage current
    set chan [open $voltage a]
    puts $chan " 2e9 0.1 nan 0.2 0.3"
    close $chan
    ota1::pair $voltage $current
} -returnCodes error -match glob -result {*voltage.txt: not a finite number: nan}

test ota1-word "a word in place of a number fails" -body {
    lassign [write_loop [file join $scratch word] 1e4 1e3 10e6] voltage current
    set chan [open $current a]
    puts $chan " 2e9 0.1 0.2 0.3 failed"
    close $chan
    ota1::pair $voltage $current
} -returnCodes error -match glob -result {*current.txt:*: not a number: failed}

test ota1-uneven "runs of different sweeps fail" -body {
    lassign [write_loop [file join $scratch uneven] 1e4 1e3 10e6] voltage current
    set chan [open $current r]
    set lines [lrange [split [string trim [read $chan]] \n] 0 end-1]
    close $chan
    set chan [open $current w]
    puts $chan [join $lines \n]
    close $chan
    ota1::pair $voltage $current
} -returnCodes error -match glob -result {*are not the same sweep}

test ota1-missing "a missing run file fails" -body {
    ota1::pair [file join $scratch none.txt] [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: missing}

test ota1-values "echoed values are read by name" -body {
    set path [file join $scratch values.txt]
    set chan [open $path w]
    puts $chan "cm_op_v 1.6232\nswing_v -4.4994e-01"
    close $chan
    ota1::values $path {cm_op_v swing_v}
} -result {cm_op_v 1.6232 swing_v -4.4994e-01}

test ota1-values-garbled "an echoed line without a number fails" -body {
    set path [file join $scratch values.txt]
    set chan [open $path w]
    puts $chan "cm_op_v 1.6232\ncm_tran_v"
    close $chan
    ota1::values $path {cm_op_v}
} -returnCodes error -match glob -result {*not a name and a number: cm_tran_v}

test ota1-values-missing "a value the figures need fails when absent" -body {
    set path [file join $scratch values.txt]
    set chan [open $path w]
    puts $chan "cm_op_v 1.6232"
    close $chan
    ota1::values $path {cm_op_v t20_s}
} -returnCodes error -match glob -result {*no t20_s}

# ------------------------------------------------------------- devices ---
proc flat_devices {{path ""}} {
    if {$path eq ""} {
        set path [file join $::cases ota1_flat.spice]
    }
    set output [file join $::scratch flat_cut.spice]
    set cuts [cutgates::run $path $output integ1 $ota1::cuts]
    set leaves [cutgates::flatten [cutgates::read $output] integ1]
    return [ota1::devices $leaves $cuts]
}

test ota1-kind "an integ1 without its network subcircuit is extracted" -body {
    list [cutgates::integ1_kind [file join $cases ota1_flat.spice]] \
         [cutgates::integ1_kind [file join $here .. spice integ1.spice]]
} -result {extracted schematic}

test ota1-kind-missing "a netlist without integ1 fails" -body {
    set path [file join $scratch no_integ1.spice]
    set chan [open $path w]
    puts $chan ".subckt load d s\nxmn d d s s sg13_hv_nmos w=2u l=1u ng=1\n.ends load"
    close $chan
    cutgates::integ1_kind $path
} -returnCodes error -match glob -result {no subcircuit integ1 in *}

test ota1-devices "pair, tail and probes found by their nets" -body {
    set found [flat_devices]
    list [dict get $found pair_p] [dict get $found pair_n] [dict get $found tail] \
         [lsort -dictionary [dict get $found probes]]
} -result {x1 x0 x2 {x0 x1 x2 x3 x4 x5 x6 x7}}

test ota1-probe-lines "each probe reads the kit device inside its instance" -body {
    set lines [ota1::probe_lines [flat_devices] op.txt]
    list [llength $lines] [lindex $lines 1] [lindex $lines 5]
} -result {41 {let probe_vds = @n.xdut.x0.nsg13_hv_pmos[vds]} {echo "x0 $&probe_vds $&probe_vdss $&probe_ids $&probe_gm" >> op.txt}}

test ota1-no-cmref "a netlist without cmref fails" -body {
    set chan [open [file join $cases ota1_flat.spice] r]
    set text [read $chan]
    close $chan
    set path [file join $scratch no_cmref.spice]
    set chan [open $path w]
    puts $chan [string map {cmref xota_cmref} $text]
    close $chan
    flat_devices $path
} -returnCodes error -result {integ1 has no net cmref}

test ota1-margin "idle devices are left out of the worst margin" -body {
    set table {a {1.0 0.3 1e-4 1e-3} b {0.5 0.4 2e-6 1e-4} c {0.01 0.2 1e-12 0}}
    lassign [ota1::margin $table {a b c}] worst device count
    list [format %.3f $worst] $device $count
} -result {0.100 b 2}

test ota1-device-table "a probed device missing from the table fails" -body {
    set path [file join $scratch devices.txt]
    set chan [open $path w]
    puts $chan "device vds vdss ids gm\nx0 1.1 0.3 4e-4 2e-3"
    close $chan
    ota1::device_table $path {x0 x1}
} -returnCodes error -match glob -result {*no device x1}

file delete -force $scratch
cleanupTests
