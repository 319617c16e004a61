# ----------------------------------------------------------------------------
# model.tcl    model parameters from block decks, SNDR of the model
# ----------------------------------------------------------------------------
#
# tclsh model.tcl   (a command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                    SIGNOFF_DIR, SIGNOFF_TEMP and the mode)

foreach script {noise.tcl loop.tcl sndr.tcl quantizer.tcl} {
    source [file join [file dirname [info script]] $script]
}

namespace eval model {
    variable boltzmann 1.380649e-23

    # typical cap_cmim, 1.5 fF/um2 and 0.19 fF/um, for ratios only
    variable area_density  1.5e-3
    variable edge_density  0.19e-9

    # differential swing of each integrator at -6 dBFS
    variable swing1 0.9
    variable swing2 0.5

    # coherent -6 dBFS sine near 1 kHz (audio) and 270 Hz (listening)
    variable clocks    65536
    variable cycles    7
    variable amplitude 0.6

    # Runs of each configuration, and the dither of the contributions' base
    # at the comparator input, rms as a share of vfs
    variable runs   8
    variable dither 0.25
}

# ------------------------------------------------------------ fitting ---
# Least-squares fit of y to the sum of c_k x^(powers_k), coefficients in
# the order of the powers
proc model::fit {xs ys powers} {
    set size [llength $powers]
    if {[llength $xs] < $size + 1} {
        error "[llength $xs] points for a fit of $size terms"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach x $xs y $ys {
        set terms [lmap power $powers {expr {pow($x, $power)}}]
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + [lindex $terms $i] * [lindex $terms $j]}]
            }
            set normal($i,$size) [expr {$normal($i,$size) + $y * [lindex $terms $i]}]
        }
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs($normal($i,$k)) > abs($normal($pivot,$k))} {
                set pivot $i
            }
        }
        if {$normal($pivot,$k) == 0} {
            error "singular fit"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $normal($k,$j)
            set normal($k,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {$normal($i,$k) / $normal($k,$k)}]
            for {set j $k} {$j <= $size} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) - $factor * $normal($k,$j)}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum $normal($i,$size)
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - $normal($i,$j) * [lindex $result $j]}]
        }
        lset result $i [expr {$sum / $normal($i,$i)}]
    }
    return $result
}

# Rows of a deck's text output, each of width finite numbers
proc model::rows {path width} {
    set lines [wave::lines $path]
    foreach line $lines {
        if {[llength $line] != $width} {
            error "$path: garbled line \"$line\""
        }
        foreach value $line {
            wave::finite $value $path
        }
    }
    return $lines
}

# ---------------------------------------------------------- DC gain ---
# Gain at zero output and its fall at the swing
# The gain at each end of the swing is interpolated between the two nearest
# levels, and the fall is the mean of both ends.
proc model::gain_curve {levels gains swing} {
    set points [lsort -real -index 0 [lmap level $levels gain $gains {list $level $gain}]]
    foreach point $points {
        lassign $point level gain
        if {$gain <= 0} {
            error "gain [format %.4g $gain] at [format %.3g $level] V is not positive"
        }
    }
    set result {}
    foreach target [list 0.0 $swing -$swing] {
        set found ""
        foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
            lassign $first x0 g0
            lassign $second x1 g1
            if {$x0 <= $target && $target <= $x1 && $x1 > $x0} {
                set found [expr {$g0 + ($g1 - $g0) * ($target - $x0) / ($x1 - $x0)}]
                break
            }
        }
        if {$found eq ""} {
            error "no gain at [format %.3g $target] V in the sweep"
        }
        lappend result $found
    }
    lassign $result gain plus minus
    return [list $gain [expr {1 - ($plus + $minus) / 2 / $gain}]]
}

# Both OTAs from model_gain.txt and the unit capacitor from model_unit.txt
proc model::gains {dir} {
    variable swing1
    variable swing2
    set path [file join $dir model_gain.txt]
    set lines [rows $path 3]
    set levels {}
    set gains1 {}
    set gains2 {}
    foreach line $lines {
        lassign $line level gain1 gain2
        lappend levels [expr {-$level}]
        lappend gains1 $gain1
        lappend gains2 $gain2
    }
    if {[llength $levels] < 5} {
        error "$path: [llength $levels] output levels, expected at least 5"
    }
    lassign [gain_curve $levels $gains1 $swing1] gain1 fall1
    lassign [gain_curve $levels $gains2 $swing2] gain2 fall2

    set path [file join $dir model_unit.txt]
    set unit [wave::finite [dict get [wave::timing $path unit_f] unit_f] $path]
    if {$unit <= 0} {
        error "$dir/model_unit.txt: unit capacitance $unit F is not positive"
    }
    return [dict create gain1 $gain1 fall1 $fall1 gain2 $gain2 fall2 $fall2 unit_f $unit]
}

# ------------------------------------------------------- capacitor ratios ---
# Typical capacitance of one cap_cmim leaf, its multiplier included
proc model::capacitance {item} {
    variable area_density
    variable edge_density
    set values [dict create m 1]
    foreach word [lrange [dict get $item rest] 1 end] {
        if {[regexp {^([A-Za-z]+)=(.+)$} $word -> key value]} {
            dict set values [string tolower $key] [cutgates::number $value]
        }
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            error "[dict get $item name]: cap_cmim without $key"
        }
    }
    dict with values {}
    return [expr {$m * ($w * $l * $area_density + 2 * ($w + $l) * $edge_density)}]
}

# Capacitors between two nets of a flat cell, other "*" for any net
proc model::between {leaves net other} {
    set total 0.0
    foreach item $leaves {
        if {[dict get $item model] ne "cap_cmim"} continue
        set nodes [lrange [dict get $item nodes] 0 1]
        if {$net ni $nodes || $nodes eq [list $net $net]} continue
        set far [lindex $nodes [expr {[lindex $nodes 0] eq $net}]]
        if {$other eq "*" || $far eq $other} {
            set total [expr {$total + [capacitance $item]}]
        }
    }
    return $total
}

# Net that a switch with its gate on gate joins to net
# A transmission gate counts once, by its NMOS and PMOS on the same pair.
proc model::switched {leaves gate net} {
    set found {}
    foreach item $leaves {
        if {[cutgates::gate_index $item] < 0} continue
        lassign [dict get $item nodes] drain control source
        if {$control ne $gate} continue
        if {$drain eq $net && $source ne $net} {
            lappend found $source
        } elseif {$source eq $net && $drain ne $net} {
            lappend found $drain
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        error "[llength $found] nets switched by $gate onto $net"
    }
    return [lindex $found 0]
}

# Capacitors on the far side of a switch, towards a net
proc model::through {leaves gate net other} {
    set total [between $leaves [switched $leaves $gate $net] $other]
    if {$total <= 0} {
        error "no capacitor from the $gate switch on $net to $other"
    }
    return $total
}

# b1, b2, the summer weights and Cs1 from the netlists
# Each integrator's sampling capacitor is the one that p2e switches onto its
# virtual ground, and the summer's inputs reach their capacitors through
# the p1 switches. The two sides must agree.
proc model::ratios {netlist} {
    set flat [cutgates::read $netlist]
    set result [dict create]
    foreach {cell key} {integ1 b1 integ2 b2} {
        set leaves [cutgates::flatten $flat $cell]
        set ratios {}
        foreach side {p n} {
            set sampling [through $leaves p2e vg$side *]
            lappend ratios [expr {$sampling / [between $leaves vg$side out$side]}]
            if {$cell eq "integ1"} {
                dict lappend result cs1 $sampling
            }
        }
        dict set result $key [balanced $ratios $cell]
    }
    dict set result cs1 [expr {[tcl::mathop::+ {*}[dict get $result cs1]] / 2}]

    set leaves [cutgates::flatten $flat summer]
    foreach {input key} {v1 w1 v2 w2} {
        set weights {}
        foreach side {p n} {
            set direct [through $leaves p1 x$side sum$side]
            lappend weights [expr {[through $leaves p1 $input$side sum$side] / $direct}]
        }
        dict set result $key [balanced $weights summer]
    }
    return $result
}

proc model::balanced {pair where} {
    lassign $pair first second
    if {$first <= 0 || abs($first / $second - 1) > 1e-6} {
        error "$where: the two sides differ ([format %.6g $first] and [format %.6g $second])"
    }
    return [expr {($first + $second) / 2}]
}

# ----------------------------------------------------------- settling ---
# Transfer of the five steps of model_step.txt against the ideal step
# d = b1 (x - vfs), fitted as d + c0 + c1 d + c3 d^3. settle is 1 + c1 and
# slew is -c3. c0, the same charge on every clock, is an input offset of
# -c0/b1 and is returned apart.
proc model::settling {dir b1 vfs} {
    set path [file join $dir model_step.txt]
    set lines [rows $path 3]
    if {[llength $lines] != 5} {
        error "$path: [llength $lines] steps, expected 5"
    }
    set ideals {}
    set errors {}
    foreach line $lines {
        lassign $line input before after
        set ideal [expr {$b1 * ($input - $vfs)}]
        lappend ideals $ideal
        lappend errors [expr {$after - $before - $ideal}]
    }
    lassign [fit $ideals $errors {0 1 3}] c0 c1 c3
    return [dict create settle [expr {1 + $c1}] slew [expr {-$c3}] offset [expr {-$c0 / $b1}]]
}

# ---------------------------------------------------------- power ---
proc model::power {dir} {
    set path [file join $dir model_power.txt]
    set value [wave::finite [dict get [wave::timing $path power_mw] power_mw] $path]
    if {$value <= 0} {
        error "$dir/model_power.txt: supply power $value mW is not positive"
    }
    return $value
}

# ------------------------------------------------------------ block decks ---
# Netlist with integ2 beside the cells of the run, for the ratios
proc model::netlist {settings} {
    set path [file join [dict get $settings dir] model_cells.spice]
    set chan [open $path w]
    foreach part [list [dict get $settings netlist] [file join $command::root spice integ2.spice]] {
        set source [open $part r]
        puts $chan [::read $source]
        close $source
    }
    close $chan
    return $path
}

# One deck of benches/ on the run's header and netlist
proc model::run_deck {settings name} {
    set dir [dict get $settings dir]
    command::deck [file join $command::root benches $name.sp] [file join $dir $name.sp] \
        $settings [dict get $settings netlist]
    command::ngspice $dir $name.sp $name.log
}

# Parameters that move a DC mean: the capacitor ratios, each OTA's gain,
# and the quantizer's offset and hysteresis
proc model::dc_parameters {settings} {
    global env
    if {![info exists env(SIGNOFF_VFS)] || ![string is double -strict $env(SIGNOFF_VFS)]} {
        error "SIGNOFF_VFS is not set to a number"
    }
    set dir [dict get $settings dir]
    set ratios [ratios [netlist $settings]]
    command::spiceinit $dir
    run_deck $settings model_gain
    set gains [gains $dir]
    run_deck $settings quantizer
    set quantizer [quantizer::measure $dir]
    set parameters [dict create \
        B1 [dict get $ratios b1] B2 [dict get $ratios b2] \
        W0 1.0 W1 [dict get $ratios w1] W2 [dict get $ratios w2] VFS $env(SIGNOFF_VFS) \
        GAIN1 [dict get $gains gain1] GAIN2 [dict get $gains gain2] \
        OFFSET [dict get $quantizer offset] HYST [dict get $quantizer hysteresis]]
    return [list $parameters [dict merge $ratios $gains]]
}

# Every parameter of the model at the run's corner and mode
proc model::parameters {settings} {
    global env
    variable boltzmann
    variable swing1
    variable swing2
    set dir [dict get $settings dir]
    set speed [dict get $settings speed]
    if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set to a number"
    }
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set fs [expr {$speed > 0.5 ? 10.24e6 : 2.56e6}]
    lassign [dc_parameters $settings] parameters blocks
    set vfs [dict get $parameters VFS]

    command::deck [file join $command::root benches integ1_step.sp] [file join $dir integ1_step.sp] \
        $settings [dict get $settings netlist]
    command::variant $dir integ1_step.sp model_step.sp {} [file join $command::root benches model_step.ctl]
    command::ngspice $dir model_step.sp model_step.log
    set settling [settling $dir [dict get $parameters B1] $vfs]

    lassign [noise::run $settings] noise failures
    if {[llength $failures]} {
        error "noise bench: [join $failures {; }]"
    }

    # kT/C of Cs1 at the corner's capacitance, both phases and both sides
    set unit_typical [capacitance [dict create name unit rest {cap_cmim w=18.2u l=18.2u}]]
    set cs1 [expr {[dict get $blocks cs1] * [dict get $blocks unit_f] / $unit_typical}]
    set ktc [expr {sqrt(4 * $boltzmann * $kelvin / $cs1)}]

    # OTA noise, the in-band average with the white part folded from the
    # p2 noise bandwidth
    set density [dict get $noise [expr {$speed > 0.5 ? "density_nv" : "density_4k_nv"}]]
    set white [dict get $noise white_nv]
    set bandwidth [expr {[dict get $noise bandwidth_mhz] * 1e6}]
    set folded [expr {(pow($density, 2) + pow($white, 2) * (2 * $bandwidth / $fs - 1)) * 1e-18}]
    set ota [expr {sqrt($folded * $fs / 2)}]

    run_deck $settings model_power
    set power [power $dir]

    set parameters [dict merge $parameters [dict create \
        FALL1 [dict get $blocks fall1] SWING1 $swing1 \
        FALL2 [dict get $blocks fall2] SWING2 $swing2 \
        SETTLE [dict get $settling settle] SLEW [dict get $settling slew] \
        KTC_RMS $ktc OTA_RMS $ota]]
    set context [dict create \
        parameters     "from this run's model_gain, integ1_step, quantizer, noise and model_power decks" \
        cs1_pf         [format %.4f [expr {$cs1 * 1e12}]] \
        step_offset_mv [format %.4f [expr {[dict get $settling offset] * 1e3}]] \
        ota_density_nv [format %.3f $density] \
        ota_folded_nv  [format %.3f [expr {sqrt($folded) * 1e9}]] \
        power_mw       [format %.4f $power] \
        fs             $fs]
    return [list $parameters $context]
}

# ------------------------------------------------------------ model runs ---
# Pooled measurement of one configuration over every start
proc model::pooled {dir values vfs band} {
    variable runs
    variable clocks
    variable cycles
    variable amplitude
    set stimulus [dict create CLOCKS $clocks CYCLES $cycles AMPLITUDE $amplitude]
    return [loop::pooled $dir [dict merge $stimulus $values] [loop::starts $runs] $vfs $cycles $band]
}

# In-band share of each effect
# The two noise sources are white, so theirs is their variance times
# 2 band/fs. Quantization is the loop with its capacitor ratios alone. Each
# other effect is the mean in-band noise of runs with that effect on a
# dithered base, less that of the base, run for run with the same seeds and
# start phases; its standard error is printed beside it, because the loop's
# pattern still moves each run's noise by about 1e-11 V^2.
proc model::contributions {dir parameters band} {
    variable clocks
    variable runs
    variable dither
    set vfs [dict get $parameters VFS]
    set ratios [dict filter $parameters key B1 B2 W0 W1 W2 VFS]
    set base [dict merge $ratios [dict create DITHER_RMS [expr {$dither * $vfs}]]]
    set groups {
        sampling  {SAMPLE_HIGH0 SAMPLE_HIGH1 SAMPLE_HIGH2 SAMPLE_HIGH3
                   SAMPLE_LOW0 SAMPLE_LOW1 SAMPLE_LOW2 SAMPLE_LOW3}
        settling  {STEP_OFFSET SETTLE BEND SLEW}
        gain      {GAIN1 GAIN2 FALL1 FALL2 SWING1 SWING2}
        quantizer {OFFSET HYST}
    }

    set full [pooled [file join $dir loop_full] $parameters $vfs $band]
    set quantization [pooled [file join $dir loop_quantization] $ratios $vfs $band]
    set reference [dict get [pooled [file join $dir loop_base] $base $vfs $band] noises]

    set share [expr {2.0 * $band / $clocks}]
    set figures [dict create quantization_v2 [dict get $quantization noise_v2] \
        kt_c_v2       [expr {pow([dict get $parameters KTC_RMS], 2) * $share}] \
        ota_noise_v2  [expr {pow([dict get $parameters OTA_RMS], 2) * $share}]]
    dict for {name keys} $groups {
        set values [dict merge $base [dict filter $parameters key {*}$keys]]
        set noises [dict get [pooled [file join $dir loop_$name] $values $vfs $band] noises]
        set differences [lmap noise $noises before $reference {expr {$noise - $before}}]
        set mean [expr {[tcl::mathop::+ {*}$differences] / $runs}]
        set squares [tcl::mathop::+ {*}[lmap value $differences {expr {($value - $mean) ** 2}}]]
        dict set figures ${name}_v2 $mean
        dict set figures ${name}_error_v2 [expr {sqrt($squares / ($runs - 1) / $runs)}]
    }
    return [list $figures $full]
}

# Parameters as report notes
proc model::notes {parameters} {
    set notes [dict create]
    dict for {name value} $parameters {
        dict set notes "parameter [string tolower $name]" [format %.6g $value]
    }
    return $notes
}

# Parameters of the run, name and value a line, for sweeps made from it
proc model::write_parameters {path parameters} {
    set chan [open $path w]
    dict for {name value} $parameters {
        puts $chan [format "%-8s %.9g" $name $value]
    }
    close $chan
}

# Spectrum of the full run, frequency and dBFS a line
proc model::write_spectrum {path spectrum fs} {
    variable clocks
    set chan [open $path w]
    set bin [expr {$fs / $clocks}]
    set index 0
    foreach level $spectrum {
        if {$index > 0} {
            puts $chan "[format %.6g [expr {$index * $bin}]] [format %.3f $level]"
        }
        incr index
    }
    close $chan
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {
        set settings [command::environment]
        set dir [dict get $settings dir]
        set source "(model, integ1 [cutgates::integ1_kind [dict get $settings netlist]])"
        lassign [model::parameters $settings] parameters context
        set fs [dict get $context fs]
        set bandwidth [expr {[dict get $settings speed] > 0.5 ? 20e3 : 4e3}]
        set band [expr {$bandwidth / ($fs / $model::clocks)}]
        model::write_parameters [file join $dir model_parameters.txt] $parameters
        lassign [model::contributions $dir $parameters $band] contributions full
        model::write_spectrum [file join $dir model_spectrum.txt] [dict get $full spectrum] $fs
    } result]} {
        puts stderr "model: $result"
        exit 1
    }
    set power [dict get $context power_mw]
    set sndr [dict get $full sndr_db]
    set figures [dict create \
        sndr_db     $sndr \
        sndr_min_db [dict get $full sndr_min_db] \
        spread_db   [dict get $full spread_db] \
        runs        [dict get $full runs] \
        fom_db      [expr {$sndr + 10 * log10($bandwidth / ($power * 1e-3))}] \
        signal_v2   [dict get $full signal_v2] \
        noise_v2    [dict get $full noise_v2]]
    set figures [dict merge $figures $contributions]
    dict set figures peak_v1 [dict get $full peak_v1]
    dict set figures peak_v2 [dict get $full peak_v2]
    dict unset context fs
    command::report model $source {} $figures {} $context [model::notes $parameters]
}
