# ----------------------------------------------------------------------------
# command.test    run settings and deck assembly for command benches
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts command.tcl]

set scratch [file join [temporaryDirectory] command_scratch]
file mkdir $scratch

proc write_file {path text} {
    set chan [open $path w]
    puts $chan $text
    close $chan
}

# Sign-off settings of one run
proc settings {header {speed ""}} {
    global env scratch
    write_file $scratch/header.spice $header
    write_file $scratch/cells.spice "* cells"
    set env(SIGNOFF_HEADER) $scratch/header.spice
    set env(SIGNOFF_NETLIST) $scratch/cells.spice
    set env(SIGNOFF_DIR) $scratch
    unset -nocomplain env(SIGNOFF_SPEED)
    if {$speed ne ""} {
        set env(SIGNOFF_SPEED) $speed
    }
    return [command::environment]
}

# Known answers
test command-header-speed "mode read from the header" -body {
    set result [settings ".temp 27\n.param speed=1"]
    list [dict get $result speed] [dict get $result extra]
} -result {1 {}}

test command-env-speed "mode taken from SIGNOFF_SPEED when the header has none" -body {
    set result [settings ".temp 27" 0]
    list [dict get $result speed] [dict get $result extra]
} -result {0 {speed 0}}

test command-options "option lines of the header are kept" -body {
    dict get [settings ".option seed=1 method=gear klu\n.param speed=1"] options
} -result {{.option seed=1 method=gear klu}}

test command-deck "title, corner, parameters and netlist ahead of the rest" -body {
    set result [settings ".param speed=1"]
    write_file $scratch/template.sp "Title line\n* banner\n.param clocks = 288"
    command::deck $scratch/template.sp $scratch/run.sp $result $scratch/cut.spice {xin 0.3}
    set chan [open $scratch/run.sp r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set lines
} -result [list "Title line" ".include $scratch/header.spice" ".param xin = 0.3" \
               ".include $scratch/cut.spice" "* banner" ".param clocks = 288"]

test command-deck-cards "bench cards follow the netlist" -body {
    set result [settings ".param speed=1"]
    write_file $scratch/template.sp "Title line\n.param clocks = 288"
    command::deck $scratch/template.sp $scratch/run.sp $result $scratch/cut.spice {} {"idrain a b dc 1u"}
    set chan [open $scratch/run.sp r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    lrange $lines 2 end
} -result [list ".include $scratch/cut.spice" "idrain a b dc 1u" ".param clocks = 288"]

test command-drain-source "current source from the vgn drain into the vgp drain" -body {
    set result [settings ".param speed=1"]
    dict set result netlist [file join $here cases drains_extracted.spice]
    command::drain_source $result xdut.xi1
} -result {{idrain xdut.xi1.a_30_20# xdut.xi1.a_10_20# dc {drain_i_dc} ac {drain_i_ac}} {vgp a_10_20# vgn a_30_20#}}

test command-top-probe "probe of the top plates, p side first" -body {
    set result [settings ".param speed=1"]
    dict set result netlist [file join $here cases drains_extracted.spice]
    lindex [command::top_probe $result xdut] 0
} -result {etop top_plates 0 xdut.network.top.p xdut.network.top.n 1}

test command-log "a log with an error line fails" -body {
    write_file $scratch/bad.log "Note: fine\nError: no such vector onoise_spectrum"
    command::check_log $scratch/bad.log
} -returnCodes error -match glob -result {ngspice reported Error: no such vector*}

# Bad settings
test command-no-mode "no mode anywhere fails" -body {
    settings ".temp 27"
} -returnCodes error -result {the mode is neither in the header nor in SIGNOFF_SPEED}

test command-no-netlist "a missing netlist fails" -body {
    settings ".param speed=1"
    file delete $scratch/cells.spice
    command::environment
} -returnCodes error -match glob -result {*cells.spice: missing}

test command-no-log "a missing log fails" -body {
    command::check_log $scratch/none.log
} -returnCodes error -match glob -result {*none.log: missing}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_SPEED} {
    unset -nocomplain env($name)
}
file delete -force $scratch
cleanupTests
