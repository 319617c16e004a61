# ----------------------------------------------------------------------------
# agree.tcl    model and transistor bitstream means at half scale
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

if {[info exists argv0] && [file tail $argv0] eq "agree.tcl"} {
    if {[catch {
        set settings [command::environment]
        set dir [dict get $settings dir]
        set source "(model and transistors, integ1 [cutgates::integ1_kind [dict get $settings netlist]])"
        lassign [model::dc_parameters $settings] parameters blocks
        set model [agree::model_mean $dir $parameters]
        model::run_deck $settings dc
        lassign [dcmean::measure $dir] transistors
        agree::difference $model $transistors
    } result]} {
        puts stderr "agree: $result"
        exit 1
    }
    set figures [dict create mean_diff $result model_mean $model transistor_mean $transistors]
    command::report agree $source {} $figures {} {} [model::notes $parameters]
}
