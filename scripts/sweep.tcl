# ----------------------------------------------------------------------------
# sweep.tcl    model SNDR against input level
# ----------------------------------------------------------------------------
#
# tclsh sweep.tcl RUNDIR MODE OUTPUT   (MODE audio or listening)

source [file join [file dirname [info script]] model.tcl]

namespace eval sweep {
    variable clocks 65536
    variable cycles 7
    variable runs   8

    # clock and band of each mode, in Hz
    variable modes {
        audio     {fs 10.24e6 band 20e3}
        listening {fs 2.56e6  band 4e3}
    }

    # every model parameter but the stimulus and the dither
    variable names [lmap name $loop::reals {
        if {$name in {DC AMPLITUDE CYCLES DITHER_RMS}} continue
        set name
    }]
}

# Levels in dBFS, -100 to 0 in 5 dB steps
proc sweep::levels {} {
    set levels {}
    for {set level -100} {$level <= 0} {incr level 5} {
        lappend levels $level
    }
    return $levels
}

# Sine amplitude of a level, 0 dBFS being amplitude vfs
proc sweep::amplitude {level vfs} {
    return [expr {$vfs * pow(10.0, $level / 20.0)}]
}

# Band edge of a mode in bins of the record
proc sweep::band {mode} {
    variable modes
    variable clocks
    if {![dict exists $modes $mode]} {
        error "mode $mode: expected one of [join [dict keys $modes] {, }]"
    }
    dict with modes $mode {}
    return [expr {$band / ($fs / $clocks)}]
}

# ------------------------------------------------------------- parameters ---
# model_parameters.txt of a run folder, every name exactly once
proc sweep::parameters {dir} {
    variable names
    set path [file join $dir model_parameters.txt]
    set lines [wave::lines $path]

    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> name value]} {
            error "$path:$number: garbled line \"$line\""
        }
        if {$name ni $names} {
            error "$path:$number: unknown parameter $name"
        }
        if {[dict exists $parameters $name]} {
            error "$path:$number: $name given twice"
        }
        dict set parameters $name [wave::finite $value "$path:$number: $name"]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            error "$path: no $name"
        }
    }
    return $parameters
}

# model_sampling.txt of a run folder, the sampling deck's table: x, the DAC
# level of the clock before, the voltage sampled and its error
proc sweep::table {dir} {
    set path [file join $dir model_sampling.txt]
    set lines [model::rows $path 4]
    set number 0
    foreach line $lines {
        incr number
        if {[lindex $line 1] != 1 && [lindex $line 1] != -1} {
            error "$path:$number: DAC level [lindex $line 1], expected 1 or -1"
        }
    }
    return $lines
}

# ------------------------------------------------------------------ sweep ---
# Model values of one level: the run's parameters, the sine, and the
# sampled error fitted to the table over that level's inputs, as the model
# bench fits it over those of its -6 dBFS runs
proc sweep::values {parameters table level} {
    variable clocks
    variable cycles
    set size [amplitude $level [dict get $parameters VFS]]
    return [dict merge $parameters \
        [dict filter [model::sampling_fit $table $size] key SAMPLE_*] \
        [dict create CLOCKS $clocks CYCLES $cycles AMPLITUDE $size]]
}

# One model run a level, each in its own folder under work
proc sweep::run {parameters table mode work} {
    variable cycles
    variable runs
    set band [band $mode]
    set vfs [dict get $parameters VFS]
    set results {}
    foreach level [levels] {
        set dir [file join $work level_$level]
        set pooled [loop::pooled $dir [values $parameters $table $level] [loop::starts $runs] \
            $vfs $cycles $band]
        set sndr [dict get $pooled sndr_db]
        puts [format "%-9s %4d dBFS  SNDR %7.2f dB  peak v1 %.3f V  v2 %.3f V" $mode $level $sndr \
            [dict get $pooled peak_v1] [dict get $pooled peak_v2]]
        lappend results $level $sndr
    }
    return $results
}

proc sweep::write {path rundir mode results} {
    variable modes
    dict with modes $mode {}
    set chan [open $path w]
    puts $chan [format "# level_dbfs sndr_db, model in the %s mode (fs %g MHz, band %g kHz), parameters of %s" \
        $mode [expr {$fs / 1e6}] [expr {$band / 1e3}] $rundir]
    foreach {level sndr} $results {
        puts $chan [format "%5d %8.2f" $level $sndr]
    }
    close $chan
}

if {[info exists argv0] && [file tail $argv0] eq "sweep.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh sweep.tcl RUNDIR MODE OUTPUT"
        exit 2
    }
    lassign $argv rundir mode output
    set loop::simulator verilator

    # The output is written only once every level has run, so a failed
    # sweep never leaves a partial file behind.
    if {[catch {
        sweep::band $mode
        set parameters [sweep::parameters $rundir]
        set table [sweep::table $rundir]
        set results [sweep::run $parameters $table $mode [file join $rundir sweep]]
        sweep::write $output $rundir $mode $results
    } result]} {
        puts stderr "sweep: $result"
        exit 1
    }
}
