# ----------------------------------------------------------------------------
# ota1.tcl    OTA1 loop gain and operating point, cut in place
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval ota1 {
    variable cuts        {vgp vgn cmctl}
    variable probed_nets {vgp vgn cmctl cmref}
    variable controls    {p1 p1b p1e p2 p2e dp dpb dn dnb speed}
    variable supplies    {vdd vss 0}
    variable gain_at     10.0
    variable cp_at       1e6
    variable idle        1e-7
    variable swing       -0.45
    variable swing_error 0.02
    variable cm_diff     5.0
    variable cm_drift    1.0
    variable step_least  0.5
    variable step        -0.9
    variable tolerance   0.05
}

# ------------------------------------------------------------------ netlist ---

# Kit MOS devices of the flat cell, with their drain, gate, source and bulk
proc ota1::mos {leaves} {
    set result [dict create]
    foreach item $leaves {
        if {[cutgates::gate_index $item] < 0} {
            continue
        }
        if {[dict get $item type] ne "x"} {
            error "[dict get $item name]: only kit MOS subcircuits can be probed"
        }
        dict set result [dict get $item name] \
            [dict create model [dict get $item model] nodes [dict get $item nodes]]
    }
    return $result
}

# Nets driven by an inverter on a control line
# An NMOS to vss and a PMOS to vdd, both gated by the same control net,
# share the output net (speedb in ota1).
proc ota1::inverted {devices} {
    variable controls
    set pulled [dict create]
    dict for {name device} $devices {
        lassign [dict get $device nodes] drain gate source
        if {$gate ni $controls} {
            continue
        }
        set kind [expr {[string match *nmos [dict get $device model]] ? "down" : "up"}]
        foreach {rail output} [list $source $drain $drain $source] {
            if {($kind eq "down" && $rail eq "vss") || ($kind eq "up" && $rail eq "vdd")} {
                dict lappend pulled "$gate $output" $kind
            }
        }
    }
    set result {}
    dict for {key kinds} $pulled {
        if {"down" in $kinds && "up" in $kinds} {
            lappend result [lindex $key 1]
        }
    }
    return $result
}

# Devices found by their terminal nets
# probes: every device not gated by a control line or its inverse, which
# the deck reads at each operating point. pair_p, pair_n: the gates cut on
# vgp and vgn. tail: the devices on the pair's common source.
proc ota1::devices {leaves cuts} {
    variable controls
    variable supplies
    variable probed_nets

    set nets {}
    foreach item $leaves {
        lappend nets {*}[dict get $item nodes]
    }
    foreach net $probed_nets {
        if {$net ni $nets} {
            error "integ1 has no net $net"
        }
    }

    set devices [mos $leaves]
    set switched [concat $controls [inverted $devices]]
    set probes {}
    dict for {name device} $devices {
        if {[lindex [dict get $device nodes] 1] ni $switched} {
            lappend probes $name
        }
    }

    set pair_p [dict get $cuts vgp]
    set pair_n [dict get $cuts vgn]
    set common {}
    set first 1
    foreach name [concat $pair_p $pair_n] {
        lassign [dict get $devices $name nodes] drain gate source
        set shared {}
        foreach net [list $drain $source] {
            if {$net ni $supplies && ($first || $net in $common)} {
                lappend shared $net
            }
        }
        set common [lsort -unique $shared]
        set first 0
    }
    if {[llength $common] != 1} {
        error "the input pair shares no single source net ([join $common {, }])"
    }
    set tail {}
    dict for {name device} $devices {
        lassign [dict get $device nodes] drain gate source
        if {$name ni $pair_p && $name ni $pair_n && $common in [list $drain $source]} {
            lappend tail $name
        }
    }
    if {![llength $tail]} {
        error "no tail device on the input pair's source net [lindex $common 0]"
    }
    foreach name [concat $pair_p $pair_n $tail] {
        if {$name ni $probes} {
            error "$name is gated by a control line"
        }
    }
    return [dict create probes $probes pair_p $pair_p pair_n $pair_n tail $tail \
                models [dict map {name device} $devices {dict get $device model}]]
}

# Control lines that write the probed devices' operating point to a file
proc ota1::probe_lines {found path} {
    set lines [list "echo \"device vds vdss ids gm\" > $path"]
    foreach name [dict get $found probes] {
        set model [dict get $found models $name]
        foreach parameter {vds vdss ids gm} {
            lappend lines "let probe_$parameter = @n.xdut.$name.n$model\[$parameter\]"
        }
        lappend lines "echo \"$name \$&probe_vds \$&probe_vdss \$&probe_ids \$&probe_gm\" >> $path"
    }
    return $lines
}

# Run deck with the probe markers filled in
proc ota1::fill {path found} {
    set chan [open $path r]
    set lines [split [::read $chan] \n]
    close $chan
    set result {}
    set filled 0
    foreach line $lines {
        if {[regexp {^\*@probes\s+(\S+)\s*$} $line -> file]} {
            lappend result {*}[probe_lines $found $file]
            incr filled
        } else {
            lappend result $line
        }
    }
    if {$filled != 2} {
        error "$path: expected two probe markers, found $filled"
    }
    set chan [open $path w]
    puts $chan [join $result \n]
    close $chan
}

# ----------------------------------------------------------------- results ---

# Name and value lines echoed by the deck
proc ota1::values {path names} {
    set lines [wave::lines $path]
    set result [dict create]
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: not a name and a number: $line"
        }
        dict set result {*}$line
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "$path: no $name"
        }
    }
    return $result
}

# Device table: name to vds, vdss, ids and gm
proc ota1::device_table {path expected} {
    set lines [wave::lines $path]
    if {[lindex $lines 0] ne "device vds vdss ids gm"} {
        error "$path: no header"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 5} {
            error "$path: expected a name and four numbers: $line"
        }
        foreach value [lrange $line 1 end] {
            if {![string is double -strict $value]} {
                error "$path: not a number: $line"
            }
        }
        dict set result [lindex $line 0] [lrange $line 1 end]
    }
    foreach name $expected {
        if {![dict exists $result $name]} {
            error "$path: no device $name"
        }
    }
    return $result
}

# Worst saturation margin, vds - vdss, of the devices that carry current
# Returns the margin in volts, the device and the count checked.
proc ota1::margin {table names} {
    variable idle
    set worst {}
    set device {}
    set count 0
    foreach name $names {
        lassign [dict get $table $name] vds vdss ids
        if {abs($ids) < $idle} {
            continue
        }
        incr count
        set margin [expr {$vds - $vdss}]
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
            set device $name
        }
    }
    if {!$count} {
        error "no probed device carries current"
    }
    return [list $worst $device $count]
}

# ---------------------------------------------------------------- loop gain ---

proc ota1::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc ota1::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Complex sweep of a voltage and current pair of columns
# Tcl reads nan and inf as numbers, so each value is checked as finite.
proc ota1::sweep {path {columns {v i}}} {
    set table [spectrum::read $path]
    set frequencies {}
    set result [dict create]
    foreach name $columns {
        lassign [spectrum::column $table ${name}_re] frequencies real
        lassign [spectrum::column $table ${name}_im] frequencies imaginary
        foreach value [concat $real $imaginary] {
            if {[catch {expr {abs($value) < 1e300}} finite] || !$finite} {
                error "$path: not a finite number: $value"
            }
        }
        dict set result $name [lmap re $real im $imaginary {list $re $im}]
    }
    return [list $frequencies $result]
}

# Return ratio by Tian's method
# Run 1 drives the cut source (vx, ix), run 2 injects a current at the OTA
# side of the cut (vi, ii); ix and ii flow through the cut source from the
# OTA side to the network side.
proc ota1::tian {vx ix vi ii} {
    set result {}
    foreach a $vx b $ix c $vi d $ii {
        lassign [cmul $b $c] p q
        lassign [cmul $a $d] r s
        set inner [cdiv {1 0} [list [expr {2 * ($p - $r) + [lindex $a 0] + [lindex $d 0]}] \
                                    [expr {2 * ($q - $s) + [lindex $a 1] + [lindex $d 1]}]]]
        set base [list [expr {1 - [lindex $inner 0]}] [expr {-[lindex $inner 1]}]]
        lappend result [cdiv {-1 0} $base]
    }
    return $result
}

# Loop figures: gain at gain_at in dB, unity-gain frequency and phase margin
# The phase is unwrapped from the lowest frequency, where a negative
# feedback loop must sit within 90 degrees of zero.
proc ota1::loop {frequencies values {at ""}} {
    variable gain_at
    if {$at eq ""} {
        set at $gain_at
    }
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $values]} {
        error "the loop sweep is empty or uneven"
    }
    set magnitudes {}
    set phases {}
    set previous {}
    foreach value $values {
        lassign $value re im
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / acos(-1)}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360 * round(($phase - $previous) / 360.0)}]
        }
        lappend phases $phase
        set previous $phase
    }
    if {abs([lindex $phases 0]) > 90} {
        error "the loop phase at [lindex $frequencies 0] Hz is [format %.1f [lindex $phases 0]] deg, so the loop is not negative feedback"
    }
    set gain [expr {20 * log10([spectrum::at $frequencies $magnitudes $at])}]
    if {$gain <= 0} {
        error "the loop gain at $at Hz is [format %.2f $gain] dB"
    }
    set ugf {}
    for {set k 0} {$k < [llength $frequencies] - 1} {incr k} {
        set m0 [lindex $magnitudes $k]
        set m1 [lindex $magnitudes [expr {$k + 1}]]
        if {$m0 >= 1 && $m1 < 1} {
            set f0 [lindex $frequencies $k]
            set f1 [lindex $frequencies [expr {$k + 1}]]
            set share [expr {log($m0) / (log($m0) - log($m1))}]
            set ugf [expr {$f0 * exp($share * log($f1 / $f0))}]
            set phase [expr {[lindex $phases $k] + $share * ([lindex $phases [expr {$k + 1}]] - [lindex $phases $k])}]
            break
        }
    }
    if {$ugf eq ""} {
        error "the loop gain never falls through 0 dB"
    }
    return [dict create gain_db $gain ugf $ugf pm [expr {180 + $phase}]]
}

# Loop figures of a pair of run files
proc ota1::pair {voltage_path current_path} {
    lassign [sweep $voltage_path] frequencies first
    lassign [sweep $current_path] other second
    if {$frequencies ne $other} {
        error "$voltage_path and $current_path are not the same sweep"
    }
    set values [tian [dict get $first v] [dict get $first i] [dict get $second v] [dict get $second i]]
    return [loop $frequencies $values]
}

# OTA gain in dB at gain_at, from the outputs over the voltage between the gates
proc ota1::amplifier {path} {
    variable gain_at
    lassign [sweep $path gain] frequencies columns
    set gains [dict get $columns gain]
    set magnitudes [lmap value $gains {expr {hypot([lindex $value 0], [lindex $value 1])}}]
    set index [lsearch -sorted -real -bisect $frequencies $gain_at]
    if {$index < 0 || [lindex $gains $index 0] <= 0} {
        error "the OTA gain at $gain_at Hz is not positive"
    }
    return [expr {20 * log10([spectrum::at $frequencies $magnitudes $gain_at])}]
}

# --------------------------------------------------------------- figures ---

# Figures and failed checks of one run folder
proc ota1::measure {dir found} {
    variable cp_at
    variable swing
    variable swing_error
    variable cm_diff
    variable cm_drift
    variable step_least
    variable step
    variable tolerance

    set figures [dict create]
    set notes [dict create]
    set failures {}

    # operating point
    set probes [dict get $found probes]
    set table [device_table [file join $dir op_devices.txt] $probes]
    lassign [margin $table $probes] worst device count
    dict set figures sat_margin_mv [expr {$worst * 1e3}]
    dict set figures sat_devices $count
    dict set notes sat_worst_device $device
    lassign [margin $table [dict get $found tail]] tail
    dict set figures tail_margin_mv [expr {$tail * 1e3}]
    set gm 0.0
    foreach name [dict get $found pair_n] {
        set gm [expr {$gm + [lindex [dict get $table $name] 3]}]
    }
    dict set figures gm1_ms [expr {$gm * 1e3}]
    if {$worst < 0} {
        lappend failures "ota1 device $device is out of saturation at the operating point"
    }

    # Cp of each side with the virtual grounds held
    set cp_table [spectrum::read [file join $dir cp_ac.txt]]
    lassign [spectrum::column $cp_table cp] frequencies values
    set cp [spectrum::at $frequencies $values $cp_at]
    lassign [spectrum::column $cp_table cpn] frequencies values
    set cpn [spectrum::at $frequencies $values $cp_at]
    dict set figures cp_pf [expr {$cp * 1e12}]
    if {abs($cpn / $cp - 1) > $tolerance} {
        lappend failures "Cp of the two sides, [format %.4g $cp] and [format %.4g $cpn] F, is not matched"
    }

    # loop gains
    dict set figures gain_db [amplifier [file join $dir dm_voltage.txt]]
    set differential [pair [file join $dir dm_voltage.txt] [file join $dir dm_current.txt]]
    dict set figures loop_gain_db [dict get $differential gain_db]
    dict set figures ugf_mhz [expr {[dict get $differential ugf] / 1e6}]
    dict set figures pm_deg [dict get $differential pm]
    set common [pair [file join $dir cm_voltage.txt] [file join $dir cm_current.txt]]
    dict set figures cm_ugf_mhz [expr {[dict get $common ugf] / 1e6}]
    dict set figures cm_pm_deg [dict get $common pm]

    # output swing
    set values [values [file join $dir values.txt] {cm_op_v swing_v cm_tran_v cm_early_v
        step_start_v step_end_v step_held_v t20_s t80_s}]
    dict with values {}
    set table [device_table [file join $dir swing_devices.txt] $probes]
    lassign [margin $table $probes] swing_worst swing_device
    dict set figures swing_v $swing_v
    dict set figures swing_margin_mv [expr {$swing_worst * 1e3}]
    dict set notes swing_worst_device $swing_device
    if {abs($swing_v - $swing) > $swing_error} {
        lappend failures "the swing operating point did not reach the intended output"
    }
    if {$swing_worst < 0} {
        lappend failures "ota1 device $swing_device leaves saturation at the output swing"
    }

    # clocked common mode
    dict set figures cm_op_v $cm_op_v
    dict set figures cm_tran_v $cm_tran_v
    dict set figures cm_diff_mv [expr {($cm_tran_v - $cm_op_v) * 1e3}]
    dict set figures cm_drift_mv [expr {($cm_tran_v - $cm_early_v) * 1e3}]
    if {abs([dict get $figures cm_diff_mv]) > $cm_diff || abs([dict get $figures cm_drift_mv]) > $cm_drift} {
        lappend failures "the clocked common mode differs from the operating point or is still moving"
    }

    # DAC step and slew
    set step_v [expr {$step_end_v - $step_start_v}]
    dict set figures dac_step_v $step_v
    dict set figures step_error_pct [expr {100 * (($step_held_v - $step_start_v) / $step - 1)}]
    if {$step_v > -$step_least || $t20_s < 0 || $t80_s <= $t20_s} {
        lappend failures "the DAC step is missing, too small or of the wrong sign"
    } else {
        dict set figures slew_vus [expr {0.6 * abs($step_v) / ($t80_s - $t20_s) / 2e6}]
    }
    return [list $figures $notes $failures]
}

if {[info exists argv0] && [file tail $argv0] eq "ota1.tcl"} {
    if {[catch {
        set settings [command::environment]
        set dir [dict get $settings dir]
        set kind [cutgates::integ1_kind [dict get $settings netlist]]
        lassign [command::cut $settings $ota1::cuts] netlist cuts
        set leaves [cutgates::flatten [cutgates::read $netlist] integ1]
        set found [ota1::devices $leaves $cuts]
        command::spiceinit $dir
        set deck [file join $dir ota1.sp]
        command::deck [file join $command::root benches ota1.sp] $deck $settings $netlist
        ota1::fill $deck $found
        command::ngspice $dir ota1.sp ota1.log
        ota1::measure $dir $found
    } result]} {
        puts stderr "ota1: $result"
        exit 1
    }
    lassign $result figures notes failures
    command::report ota1 "(integ1 $kind)" $cuts $figures $failures \
        [dict create tail [join [dict get $found tail] { }]] $notes
}
