# ----------------------------------------------------------------------------
# loop.tcl    runs the real-number model of the loop in Icarus
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] sndr.tcl]

namespace eval loop {
    variable model [file normalize [file join [file dirname [info script]] .. model]]
    variable reals {
        DC AMPLITUDE CYCLES B1 B2 W0 W1 W2 VFS GAIN1 FALL1 SWING1 GAIN2 FALL2 SWING2
        SAMPLE_HIGH0 SAMPLE_HIGH1 SAMPLE_HIGH2 SAMPLE_HIGH3
        SAMPLE_LOW0 SAMPLE_LOW1 SAMPLE_LOW2 SAMPLE_LOW3
        STEP_OFFSET STEP_LEVEL SETTLE BEND SLEW KTC_RMS OTA_RMS OFFSET HYST DITHER_RMS
    }
    variable integers {CLOCKS}

    # set at run time, not compiled in
    variable runtime {SEED PHASE}

    # icarus, or verilator for long sweeps
    variable simulator icarus
}

# One tool run, with its output as the error text on a failure
proc loop::call {tool args} {
    if {[auto_execok $tool] eq ""} {
        error "$tool: not found"
    }
    if {[catch {exec $tool {*}$args 2>@1} output]} {
        error "$tool failed: $output"
    }
    return $output
}

# Bitstream file, one 1 or -1 a line
proc loop::bits {path clocks} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    set bits {}
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line ne "1" && $line ne "-1"} {
            error "$path:$number: not a bit: $line"
        }
        lappend bits $line
    }
    if {[llength $bits] != $clocks} {
        error "$path: [llength $bits] bits, expected $clocks"
    }
    return $bits
}

# Compiled model in dir, returned as the command that runs it
# The parameters left out keep the defaults of the testbench; SEED and
# PHASE are not compiled in and are ignored here.
proc loop::compile {dir parameters} {
    variable model
    variable simulator
    variable reals
    variable integers
    variable runtime

    set overrides {}
    dict for {name value} $parameters {
        if {$name in $runtime} {
            continue
        } elseif {$name in $integers} {
            set kind integer
        } elseif {$name in $reals} {
            set kind double
        } else {
            error "unknown parameter $name"
        }
        if {![string is $kind -strict $value]} {
            error "parameter $name: not a number: $value"
        }
        if {$name eq "CLOCKS" && $value < 1} {
            error "parameter CLOCKS: $value, expected at least 1"
        }
        lappend overrides $name=$value
    }

    file mkdir $dir
    set sources [list [file join $model shavix_model.sv] [file join $model shavix_model_tb.sv]]
    if {$simulator eq "icarus"} {
        set image [file join [file normalize $dir] loop.vvp]
        file delete -force $image
        call iverilog -g2012 -o $image \
            {*}[lmap override $overrides {string cat -Pshavix_model_tb. $override}] {*}$sources
        return [list vvp -n $image]
    }
    if {$simulator ne "verilator"} {
        error "simulator $simulator: expected icarus or verilator"
    }
    set build [file join [file normalize $dir] verilated]
    file delete -force $build
    call verilator --binary -j 1 --timing --top-module shavix_model_tb -Mdir $build \
        {*}[lmap override $overrides {string cat -G $override}] {*}$sources
    return [list [file join $build Vshavix_model_tb]]
}

# Seed and start phase of a run
proc loop::start {seed phase} {
    if {![string is wideinteger -strict $seed] || $seed < 0} {
        error "seed $seed is not a whole number"
    }
    if {![string is double -strict $phase]} {
        error "phase $phase is not a number"
    }
    return [list +seed=$seed +phase=$phase]
}

# One run of the compiled model's command, its bits in dir
# Returns a dict of bits (clocks 1 to CLOCKS), peak_v1 and peak_v2, and with
# trace set also states, each clock's {x v1 v2 y}.
proc loop::simulate {command dir {seed 1} {phase 0} {trace 0}} {
    file mkdir $dir
    set path [file join [file normalize $dir] bits.txt]
    set states [file join [file normalize $dir] trace.txt]
    file delete -force $path $states
    set record [expr {$trace ? [list +trace=$states] : {}}]
    set output [call {*}$command +bits=$path {*}[start $seed $phase] {*}$record]

    set result {}
    foreach name {peak_v1 peak_v2 clocks} {
        if {![regexp -line "^$name (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "the model printed no $name:\n$output"
        }
        dict set result $name $value
    }
    dict set result bits [bits $path [dict get $result clocks]]
    if {$trace} {
        dict set result states [table $states 4 [dict get $result clocks]]
    }
    return [dict remove $result clocks]
}

# Rows of numbers written by the testbench, width numbers a row
proc loop::table {path width count} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set lines [split [string trim [read $chan]] \n]
    close $chan
    if {[llength $lines] != $count} {
        error "$path: [llength $lines] lines, expected $count"
    }
    foreach line $lines {
        if {[llength $line] != $width} {
            error "$path: garbled line \"$line\""
        }
        foreach value $line {
            if {![string is double -strict $value] || [string is integer -strict $value] == 0
                && ![regexp {^[-+0-9.eE]+$} $value]} {
                error "$path: garbled line \"$line\""
            }
        }
    }
    return $lines
}

# Compile and run in dir, with SEED and PHASE from the parameters
proc loop::run {dir {parameters {}}} {
    set seed [expr {[dict exists $parameters SEED] ? [dict get $parameters SEED] : 1}]
    set phase [expr {[dict exists $parameters PHASE] ? [dict get $parameters PHASE] : 0}]
    start $seed $phase
    set command [compile $dir $parameters]
    return [simulate $command $dir $seed $phase]
}

# Seeds 1 to count with start phases spread over half a period, because a
# sine started half a period later gives the same noise
proc loop::starts {count} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [list [expr {$index + 1}] [expr {acos(-1) * $index / $count}]]
    }
    return $result
}

# One compile, one run for each seed and start phase pair of starts
proc loop::runs {dir parameters starts} {
    set command [compile $dir $parameters]
    set results {}
    set index 0
    foreach pair $starts {
        lassign $pair seed phase
        lappend results [simulate $command [file join $dir run$index] $seed $phase]
        incr index
    }
    return $results
}

# Pooled SNDR of one compiled configuration over every start, with each
# run's noise and the peaks of the integrators over all runs
proc loop::pooled {dir parameters starts vfs cycles band} {
    set measurements {}
    set peak_v1 0.0
    set peak_v2 0.0
    foreach run [runs $dir $parameters $starts] {
        lappend measurements [sndr::measure [dict get $run bits] $vfs $cycles $band]
        set peak_v1 [expr {max($peak_v1, [dict get $run peak_v1])}]
        set peak_v2 [expr {max($peak_v2, [dict get $run peak_v2])}]
    }
    set result [sndr::pooled $measurements]
    dict set result noises [lmap measured $measurements {dict get $measured noise_v2}]
    dict set result peak_v1 $peak_v1
    dict set result peak_v2 $peak_v2
    return $result
}

# Next v1 and v2 of the model from each clock's state
# states is a list of {x v1 v2 y}, y 1 or -1, for consecutive clocks from
# reset; the result holds the model's {v1 v2} after each.
proc loop::replay {dir parameters states} {
    set command [compile $dir $parameters]
    set input [file join [file normalize $dir] states.txt]
    set output [file join [file normalize $dir] next.txt]
    file delete -force $output
    set chan [open $input w]
    foreach state $states {
        if {[llength $state] != 4} {
            close $chan
            error "state \"$state\" is not x v1 v2 y"
        }
        puts $chan [join $state " "]
    }
    close $chan
    set text [call {*}$command +states=$input +next=$output]
    if {![regexp -line {^clocks (\d+)$} $text -> count] || $count != [llength $states]} {
        error "the model replayed no [llength $states] clocks:\n$text"
    }

    return [table $output 2 [llength $states]]
}
