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

    # loop decks: warm-up clocks, input levels of the sampling deck and
    # the swing it keeps v1 in, inputs of the y = +1 steps in units of vfs
    variable warm   12
    variable levels 13
    variable limit  0.9
    variable steps  {-0.5 -0.25 0 0.25 0.5 0.75}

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
    set rows [lmap x $xs {lmap power $powers {expr {pow($x, $power)}}}]
    return [least_squares $rows $ys]
}

# Least-squares fit of y to the sum of c_k t_k, with the terms t_k of each
# point in a row of rows
proc model::least_squares {rows ys} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] < $size + 1} {
        error "[llength $rows] points for a fit of $size terms"
    }
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    foreach terms $rows y $ys {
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

# ------------------------------------------------------- loop schedules ---
# Each schedule is a list of {x y}, one a clock, x the differential input
# and y the DAC level that the comparator is made to give in that clock.

# Warm-up that ends after y = +1 with v1 near 0
# The supply ramp runs in p2 with the comparator's default bit, +1, which
# moves v1 by about -b1 vfs. The first clock takes that back with x = 0 and
# y = -1, and the others hold v1 with x = vfs and y = +1, where Cs1 keeps
# its bottom plates at the reference.
proc model::warmup {count vfs} {
    if {$count < 2} {
        error "warm-up of $count clocks: needs 2 or more"
    }
    return [concat [list {0.0 -1}] [lrepeat [expr {$count - 1}] [list $vfs 1]]]
}

# Every one of count levels from -vfs to +vfs once after each DAC level
# The sample of a clock is its x with the level of the clock before, so a
# clock's level also chooses the next sample's. Clocks start after y = +1
# at v1 = 0. The largest inputs are placed first, while either level is
# still free, and each clock takes the level that keeps v1 nearest zero
# within limit.
proc model::sampling_schedule {b1 vfs count limit} {
    if {$count < 2} {
        error "a sampling schedule needs 2 levels or more, not $count"
    }
    set pending {}
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$vfs * (2.0 * $index / ($count - 1) - 1)}]
        lappend pending [list $x 1] [list $x -1]
    }
    set v1 0.0
    set last 1
    set clocks {}
    while {[llength $pending]} {
        set best {}
        foreach sample $pending {
            lassign $sample x before
            if {$before != $last} continue
            set rest [lsearch -all -inline -not -exact $pending $sample]
            foreach level {1 -1} {
                set next [expr {$v1 + $b1 * ($x - $level * $vfs)}]
                if {abs($next) > $limit + 1e-9} continue
                if {[llength $rest] && [lsearch -exact -index 1 $rest $level] < 0} continue
                set score [list [expr {-abs($x)}] [expr {abs($next)}]]
                if {$best eq "" || [lindex $score 0] < [lindex $best 0 0] - 1e-9
                    || ([lindex $score 0] < [lindex $best 0 0] + 1e-9
                        && [lindex $score 1] < [lindex $best 0 1] - 1e-9)} {
                    set best [list $score $sample $level $next]
                }
            }
        }
        if {$best eq ""} {
            error "no sampling schedule keeps v1 within [format %.3g $limit] V"
        }
        lassign $best score sample level v1
        set pending [lsearch -all -inline -not -exact $pending $sample]
        lappend clocks [list [lindex $sample 0] $level]
        set last $level
    }
    return $clocks
}

# Steps of both signs, from both ends of the swing
# Each input x (in units of vfs) gives the step d = b1 (x - vfs) with
# y = +1 and its mirror -d with (-x, -1). Each is taken once from v1 = 0
# out to an end of the swing and once from that end back to 0.
proc model::step_schedule {vfs inputs} {
    set clocks {}
    foreach input $inputs {
        set x [expr {$input * $vfs}]
        lappend clocks [list [expr {-$x}] -1] [list $x 1] [list $x 1] [list [expr {-$x}] -1]
    }
    return $clocks
}

# Clock that takes v1 from start to 0 after the warm-up
# Its sampled error is taken from the HIGH polynomial of sampling, because
# the warm-up ends with y = +1, and x is found by a few fixed-point steps.
proc model::opening {start b1 vfs sampling} {
    set level [expr {$start >= 0 ? 1 : -1}]
    set target [expr {$level * $vfs - $start / $b1}]
    set x $target
    for {set step 0} {$step < 8} {incr step} {
        set error 0.0
        foreach power {3 2 1 0} {
            set error [expr {$error * $x + [dict get $sampling SAMPLE_HIGH$power]}]
        }
        set x [expr {$target - $error}]
    }
    if {abs($x) > $vfs} {
        error "v1 of [format %.3f $start] V after the warm-up needs x = [format %.3f $x] V, outside +-$vfs V"
    }
    return [list $x $level]
}

# Schedule include of a deck: clocks, warm and the x and control sources
# Each clock's value is set in the middle of the p2 before it, with a 1 ns
# edge, while the input switches are open and the summers are in reset.
proc model::write_schedule {path clocks warm} {
    set lines [list ".param clocks = [llength $clocks]" ".param warm   = $warm"]
    foreach {name node column sign} {vinp inps 0 1 vinn inns 0 -1 vctlp ctlps 1 1 vctln ctlns 1 -1} {
        set values {}
        foreach clock $clocks {
            set value [expr {$sign * [lindex $clock $column]}]
            if {$column == 0} {
                # adding 0.0 writes -0 as 0
                lappend values [format %.9g [expr {$value / 2.0 + 0.0}]]
            } else {
                lappend values [expr {$value > 0 ? "{control / 2}" : "{-control / 2}"}]
            }
        }
        lappend lines "$name $node vcms pwl(0 [lindex $values 0]"
        for {set index 1} {$index < [llength $values]} {incr index} {
            set change "t1 + $index * tclk - tclk / 4"
            lappend lines "+ {$change} [lindex $values $index-1] {$change + 1n} [lindex $values $index]"
        }
        lset lines end "[lindex $lines end])"
    }
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# Rows a deck must write: x and the DAC level of each clock after the
# warm-up, the level of the clock before for the sampling deck
proc model::expected {clocks warm kind} {
    set rows {}
    for {set index $warm} {$index < [llength $clocks]} {incr index} {
        set x [lindex $clocks $index 0]
        switch -- $kind {
            sampling { lappend rows [list $x [lindex $clocks $index-1 1]] }
            step     { lappend rows [list $x [lindex $clocks $index 1]] }
            default  { error "no rows of kind $kind" }
        }
    }
    return $rows
}

# ---------------------------------------------------------- loop probes ---
# integ1 of the run flattened, so that its inner nets have known names
proc model::flat_netlist {settings} {
    set netlist [cutgates::read [dict get $settings netlist]]
    set leaves [cutgates::flatten $netlist integ1]
    set path [file join [dict get $settings dir] integ1_flat.spice]
    set chan [open $path w]
    puts $chan [cutgates::rewrite $netlist integ1 $leaves {}]
    close $chan
    return [list $path $leaves]
}

# Plates of Cs1: the top plate is switched onto the virtual ground by p2e,
# the bottom plate onto the input by p1, and Cs1 lies between them
proc model::plates {leaves} {
    set plates [dict create]
    foreach side {p n} {
        set top [switched $leaves p2e vg$side]
        set bottom [switched $leaves p1 in$side]
        if {[between $leaves $top $bottom] <= 0} {
            error "no capacitor between $top and $bottom, the plates of Cs1 on side $side"
        }
        dict set plates top$side $top
        dict set plates bottom$side $bottom
    }
    return $plates
}

# Probe include: the plate nodes of the instance xdut as control variables
proc model::write_probes {path plates} {
    set lines [list .control]
    dict for {name net} $plates {
        lappend lines "set $name = xdut.$net"
    }
    lappend lines .endc
    set chan [open $path w]
    puts $chan [join $lines \n]
    close $chan
}

# ------------------------------------------------------------ loop tables ---
# Rows of a loop table, each with the x and level of the schedule
proc model::loop_table {path width expected} {
    set lines [rows $path $width]
    if {[llength $lines] != [llength $expected]} {
        error "$path: [llength $lines] lines, expected [llength $expected]"
    }
    set number 0
    foreach line $lines row $expected {
        incr number
        lassign $row x level
        if {abs([lindex $line 0] - $x) > 1e-4} {
            error "$path:$number: x is [lindex $line 0], expected $x"
        }
        if {[lindex $line 1] != $level} {
            error "$path:$number: DAC level [lindex $line 1], expected $level"
        }
    }
    return $lines
}

# Sampled error against x after each DAC level, fitted over the inputs of
# the model's runs, +-amplitude
proc model::sampling {path expected} {
    variable amplitude
    return [sampling_fit [loop_table $path 4 $expected] $amplitude]
}

# Sampled error against x after each DAC level, each fitted as a cubic
# over the table's levels out to reach
# The error after the opposite level grows steeply toward full scale, and
# a cubic over the whole table misses it where a run's input goes. The fit
# takes each level within reach and the first level at or beyond it, and
# never fewer than the four smallest input sizes: seven levels of a table
# symmetric about zero, three more than the cubic has coefficients.
# Returns SAMPLE_HIGH0..3 and SAMPLE_LOW0..3, the largest error after each
# level over the whole table as {x error}, the rms residual of the fits
# and the largest input size fitted.
proc model::sampling_fit {lines reach} {
    set sizes [lsort -real -unique [lmap line $lines {format %.6f [expr {abs([lindex $line 0])}]}]]
    if {[llength $sizes] < 4} {
        error "sampling table of [llength $sizes] input sizes: a cubic needs 4 or more"
    }
    set bound {}
    foreach size [lrange $sizes 3 end] {
        if {$size >= $reach - 1e-6} {
            set bound $size
            break
        }
    }
    if {$bound eq ""} {
        error "sampling table reaches [lindex $sizes end] V, short of the [format %.3g $reach] V of the run"
    }

    set result [dict create]
    set residuals {}
    foreach {level name} {1 HIGH -1 LOW} {
        set xs {}
        set errors {}
        set worst {0.0 0.0}
        foreach line $lines {
            lassign $line x last sampled error
            if {$last != $level} continue
            if {abs($error) >= abs([lindex $worst 1])} {
                set worst [list $x $error]
            }
            if {abs($x) <= $bound + 1e-6} {
                lappend xs $x
                lappend errors $error
            }
        }
        set coefficients [fit $xs $errors {0 1 2 3}]
        foreach x $xs error $errors {
            set polynomial 0.0
            foreach coefficient [lreverse $coefficients] {
                set polynomial [expr {$polynomial * $x + $coefficient}]
            }
            lappend residuals [expr {$error - $polynomial}]
        }
        foreach coefficient $coefficients power {0 1 2 3} {
            dict set result SAMPLE_$name$power $coefficient
        }
        dict set result worst_[string tolower $name] $worst
    }
    dict set result rms [rms $residuals]
    dict set result reach $bound
    return $result
}

proc model::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Leak of v1 in one clock through the finite gain of OTA1, as in the model
proc model::leak {v1 b1 gain fall swing} {
    set floor [expr {max($gain / 1000.0, 1.0)}]
    set value [expr {max($gain * (1 - $fall * ($v1 / $swing) ** 2), $floor)}]
    return [expr {$v1 * $b1 / $value}]
}

# ----------------------------------------------------------- settling ---
# Change of v1 in a clock against the step d = b1 (sampled - y vfs) of the
# charge that Cs1 holds, fitted as STEP_OFFSET + SETTLE d + BEND d^2 -
# SLEW d^3. d holds the sampled error, and each change gets back the leak
# that the model applies apart through GAIN1, FALL1 and SWING1 of gain, so
# that neither is counted twice.
# Two linear terms are fitted beside the polynomial, because either would
# otherwise read as a cubic term of d. v1 read at the fall of p1e carries a
# small share of that clock's x, coupled through the summer's top plates
# and not yet removed by OTA1, so each change carries feedthrough times the
# change of x to the next clock (the schedule holds its last x); that share
# is in the reading and is left out of the model. v1 also moves by a term
# in y apart from d, a level error of the single-bit DAC (STEP_LEVEL); y =
# -sign(d) for every input within +-vfs, so a polynomial cannot hold it.
proc model::settling {path expected b1 vfs gain} {
    set lines [loop_table $path 5 $expected]
    set steps {}
    set changes {}
    set starts {}
    set rows {}
    foreach line $lines next [lrange $lines 1 end] {
        lassign $line x level sampled before after
        set step [expr {$b1 * ($sampled - $level * $vfs)}]
        set following [expr {$next eq "" ? $x : [lindex $next 0]}]
        lappend steps $step
        lappend changes [expr {$after - $before + [leak $before $b1 {*}$gain]}]
        lappend starts $before
        lappend rows [list 1.0 $step [expr {$step ** 2}] [expr {$step ** 3}] [expr {$following - $x}] $level]
    }
    set sizes [lsort -unique [lmap step $steps {expr {round($step * 1e3)}}]]
    if {[llength $sizes] < 7} {
        error "$path: [llength $sizes] step sizes, expected at least 7"
    }

    # The largest steps must start from both ends of the swing.
    set full [expr {max(-[lindex $sizes 0], [lindex $sizes end]) * 1e-3}]
    set starts [lsort -real $starts]
    if {[lindex $starts 0] > -0.9 * $full || [lindex $starts end] < 0.9 * $full} {
        error "$path: v1 starts from [format %.3f [lindex $starts 0]] to\
               [format %.3f [lindex $starts end]] V, not from both ends of +-[format %.3f $full] V"
    }

    lassign [least_squares $rows $changes] offset settle bend cubic feedthrough dac
    set result [dict create STEP_OFFSET $offset STEP_LEVEL $dac SETTLE $settle BEND $bend \
        SLEW [expr {-$cubic}]]
    set residuals {}
    foreach row $rows change $changes {
        lassign $row - step - - move level
        lappend residuals [expr {$change - [transfer $result $step $level] - $feedthrough * $move}]
    }
    dict set result feedthrough $feedthrough
    dict set result rms [rms $residuals]
    return $result
}

# Change of v1 in p2 for the ideal step d, as in the model
proc model::transfer {parameters d level} {
    dict with parameters {}
    return [expr {$STEP_OFFSET + $STEP_LEVEL * $level + $d * ($SETTLE + $d * ($BEND - $SLEW * $d))}]
}

# CPU seconds of a loop deck from its log
proc model::cpu {log} {
    set text [command::check_log $log]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)$} $text -> seconds]} {
        error "$log: no analysis time"
    }
    return [wave::finite $seconds $log]
}

# ------------------------------------------------------------ loop decks ---
# One loop deck on the flat netlist with its schedule; returns its table
proc model::run_loop_deck {settings netlist name clocks warm} {
    set dir [dict get $settings dir]
    write_schedule [file join $dir ${name}_schedule.inc] $clocks $warm
    file delete [file join $dir $name.txt] [file join $dir ${name}_start.txt]
    command::deck [file join $command::root benches $name.sp] [file join $dir $name.sp] $settings $netlist
    command::ngspice $dir $name.sp $name.log
    return [file join $dir $name.txt]
}

# Sampling and step decks, their fits and their CPU times
# gain is {GAIN1 FALL1 SWING1} of the run.
proc model::loop_decks {settings b1 vfs gain} {
    variable warm
    variable levels
    variable limit
    variable steps
    set dir [dict get $settings dir]
    lassign [flat_netlist $settings] netlist leaves
    write_probes [file join $dir integ1_probe.inc] [plates $leaves]

    set clocks [concat [warmup $warm $vfs] [sampling_schedule $b1 $vfs $levels $limit]]
    set table [run_loop_deck $settings $netlist model_sampling $clocks $warm]
    set expected [expected $clocks $warm sampling]
    set sampling [sampling $table $expected]

    # Both decks share the warm-up, so the sampling deck's v1 after it sets
    # the clock that opens the step schedule at v1 = 0. That clock's input
    # lies near full scale, so its sampled error is fitted over the whole
    # table.
    set path [file join $dir model_sampling_start.txt]
    set start [wave::finite [dict get [wave::timing $path v1] v1] $path]
    set opening [opening $start $b1 $vfs [sampling_fit [loop_table $table 4 $expected] $vfs]]
    set clocks [concat [warmup $warm $vfs] [list $opening] [step_schedule $vfs $steps]]
    set table [run_loop_deck $settings $netlist model_step $clocks $warm]
    set settling [settling $table [expected $clocks $warm step] $b1 $vfs $gain]

    set cpu [lmap name {model_sampling model_step} {cpu [file join $dir $name.log]}]
    return [list $sampling $settling $cpu $start]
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

# Every parameter of the loop at the run's corner and mode but its noise
# Returns the parameters, the netlist's ratios and gains, and the sampling
# and step fits with the two decks' CPU seconds and the warm-up's v1.
proc model::loop_parameters {settings} {
    variable swing1
    variable swing2
    lassign [dc_parameters $settings] parameters blocks
    set vfs [dict get $parameters VFS]
    set b1 [dict get $parameters B1]
    set gain [list [dict get $parameters GAIN1] [dict get $blocks fall1] $swing1]
    lassign [loop_decks $settings $b1 $vfs $gain] sampling settling cpu start
    set parameters [dict merge $parameters \
        [dict create FALL1 [dict get $blocks fall1] SWING1 $swing1 \
                     FALL2 [dict get $blocks fall2] SWING2 $swing2] \
        [dict filter $sampling key SAMPLE_*] [dict filter $settling key STEP_* SETTLE BEND SLEW]]
    set decks [dict create sampling $sampling settling $settling cpu $cpu start $start]
    return [list $parameters $blocks $decks]
}

# Every parameter of the model at the run's corner and mode
proc model::parameters {settings} {
    global env
    variable boltzmann
    set dir [dict get $settings dir]
    set speed [dict get $settings speed]
    if {![info exists env(SIGNOFF_TEMP)] || ![string is double -strict $env(SIGNOFF_TEMP)]} {
        error "SIGNOFF_TEMP is not set to a number"
    }
    set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]
    set fs [expr {$speed > 0.5 ? 10.24e6 : 2.56e6}]
    lassign [loop_parameters $settings] parameters blocks decks
    dict with decks {}
    set vfs [dict get $parameters VFS]
    set b1 [dict get $parameters B1]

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

    set parameters [dict merge $parameters [dict create KTC_RMS $ktc OTA_RMS $ota]]

    # sampled error and settling, with the full step b1 (vfs + vfs/2)
    set full [expr {1.5 * $b1 * $vfs}]
    set settled [lmap step [list -$full $full] {
        format "%.3f (d = %+.3f V)" \
            [expr {100 * [transfer $settling $step [expr {$step < 0 ? 1 : -1}]] / $step}] $step
    }]
    set context [dict create \
        parameters     "from this run's model_gain, model_sampling, model_step, quantizer, noise and model_power decks" \
        cs1_pf         [format %.4f [expr {$cs1 * 1e12}]]]
    foreach level {high low} {
        lassign [dict get $sampling worst_$level] x error
        dict set context sampled_error_${level}_mv [format "%+.4f (x = %+.3f V)" [expr {$error * 1e3}] $x]
    }
    dict set context sampling_fit_inputs_v [format "+-%.3f" [dict get $sampling reach]]
    dict set context sampling_fit_rms_uv [format %.2f [expr {[dict get $sampling rms] * 1e6}]]
    dict set context warmup_v1_mv [format %+.2f [expr {$start * 1e3}]]
    dict set context full_step_settled_pct [join $settled {, }]
    dict set context step_fit_rms_uv [format %.2f [expr {[dict get $settling rms] * 1e6}]]
    dict set context v1_x_feedthrough_ppm [format %.1f [expr {[dict get $settling feedthrough] * 1e6}]]
    foreach name {sampling step} seconds $cpu {
        dict set context ${name}_deck_cpu_s [format %.1f $seconds]
    }
    set context [dict merge $context [dict create \
        ota_density_nv [format %.3f $density] \
        ota_folded_nv  [format %.3f [expr {sqrt($folded) * 1e9}]] \
        power_mw       [format %.4f $power] \
        fs             $fs]]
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
        settling  {STEP_OFFSET STEP_LEVEL SETTLE BEND SLEW}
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
    # Verilator carries the 65,536-clock runs, Icarus the tests.
    set loop::simulator verilator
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
