# ----------------------------------------------------------------------------
# agree.tcl    model against transistors at half scale
# ----------------------------------------------------------------------------
#
# tclsh agree.tcl   (a command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                    SIGNOFF_DIR and the mode)

foreach script {model.tcl dcmean.tcl} {
    source [file join [file dirname [info script]] $script]
}

namespace eval agree {
    variable first 33
    variable last  288
}

# ------------------------------------------------------------------- means ---
# Model mean over the clocks of the dc bench, DC input vfs/2, no noise
proc agree::model_mean {dir parameters} {
    variable first
    variable last
    file mkdir [file join $dir loop_dc]
    set stimulus [dict create CLOCKS $last DC [expr {[dict get $parameters VFS] / 2}]]
    set run [loop::run [file join $dir loop_dc] [dict merge $parameters $stimulus]]
    return [sndr::mean [dict get $run bits] $first $last]
}

# Magnitude of the difference, model minus transistors
proc agree::difference {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || abs($value) > 1} {
            error "mean $value is not on the +-1 scale"
        }
    }
    return [expr {abs($model - $transistors)}]
}

# --------------------------------------------------------------- one step ---
# Transistor states of the dc run, {v1 v2} a clock from clock 1
proc agree::states {dir} {
    set path [file join $dir dc_states.txt]
    set table [wave::read $path clock]
    set v1 [wave::column $table v1]
    set v2 [wave::column $table v2]
    set states {}
    set expected 1
    foreach row [lindex $table 1] {
        if {[lindex $row 0] != $expected} {
            error "$path: clock [lindex $row 0] where $expected was expected"
        }
        set state {}
        foreach column [list $v1 $v2] {
            lappend state [wave::finite [lindex $row $column] "$path: clock $expected"]
        }
        lappend states $state
        incr expected
    }
    return $states
}

# Model's next state from each transistor state, against the transistors'
# Clock n of the model starts from the transistors' v1 and v2 at the fall
# of p1e in clock n and takes the bit that they decided there; its v1 and
# v2 after the clock are held to the transistors' in clock n + 1. The
# replay runs from clock 1, so that the model's last bit is theirs too.
# Returns the residuals of v1 and of v2 for clocks first to last - 1.
proc agree::residuals {dir parameters x states bits first last} {
    if {$first < 2 || $last > [llength $states] || $last > [llength $bits] || $last <= $first} {
        error "clocks $first to $last outside the [llength $states] states and [llength $bits] bits"
    }
    set replayed {}
    foreach state [lrange $states 0 [expr {$last - 1}]] bit [lrange $bits 0 [expr {$last - 1}]] {
        lappend replayed [list $x {*}$state $bit]
    }
    set next [loop::replay [file join $dir replay] $parameters $replayed]
    set residuals1 {}
    set residuals2 {}
    for {set clock $first} {$clock < $last} {incr clock} {
        lassign [lindex $next [expr {$clock - 1}]] model1 model2
        lassign [lindex $states $clock] transistor1 transistor2
        lappend residuals1 [expr {$model1 - $transistor1}]
        lappend residuals2 [expr {$model2 - $transistor2}]
    }
    return [list $residuals1 $residuals2]
}

# Mean and rms about the mean
proc agree::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count residuals, expected at least 2"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]]
    return [list $mean [expr {sqrt($squares / $count)}]]
}

if {[info exists argv0] && [file tail $argv0] eq "agree.tcl"} {
    if {[catch {
        set settings [command::environment]
        set dir [dict get $settings dir]
        set source "(model and transistors, integ1 [cutgates::integ1_kind [dict get $settings netlist]])"
        lassign [model::loop_parameters $settings] parameters
        set model [agree::model_mean $dir $parameters]
        model::run_deck $settings dc
        lassign [dcmean::measure $dir] transistors
        set difference [agree::difference $model $transistors]

        set timing [wave::timing [file join $dir dc_timing.txt] {t1 tclk vdd first last}]
        set table [wave::read [file join $dir dc_dout.txt]]
        dict with timing {
            set bits [dcmean::bits $table $t1 $tclk $vdd 1 [expr {int($last)}]]
        }
        set x [expr {[dict get $parameters VFS] / 2}]
        lassign [agree::residuals $dir $parameters $x [agree::states $dir] $bits \
            $agree::first $agree::last] residuals1 residuals2
        lassign [agree::spread $residuals1] mean1 rms1
        lassign [agree::spread $residuals2] mean2 rms2
    } result]} {
        puts stderr "agree: $result"
        exit 1
    }
    set figures [dict create mean_diff $difference model_mean $model transistor_mean $transistors \
        step_residual_uv [expr {$rms1 * 1e6}] step_mean_uv [expr {$mean1 * 1e6}] \
        step_residual_v2_uv [expr {$rms2 * 1e6}] step_mean_v2_uv [expr {$mean2 * 1e6}]]
    command::report agree $source {} $figures {} {} [model::notes $parameters]
}
