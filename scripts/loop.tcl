# ----------------------------------------------------------------------------
# loop.tcl    runs the real-number model of the loop in Icarus
# ----------------------------------------------------------------------------

namespace eval loop {
    variable model [file normalize [file join [file dirname [info script]] .. model]]
    variable reals {
        DC AMPLITUDE CYCLES B1 B2 W0 W1 W2 VFS GAIN1 FALL1 SWING1 GAIN2 FALL2 SWING2 SETTLE SLEW
        KTC_RMS OTA_RMS OFFSET HYST
    }
    variable integers {CLOCKS SEED}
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

# Compile and run in dir
# Returns a dict of bits (clocks 1 to CLOCKS), peak_v1 and peak_v2. The
# parameters left out keep the defaults of the testbench.
proc loop::run {dir {parameters {}}} {
    variable model
    variable reals
    variable integers

    set overrides {}
    dict for {name value} $parameters {
        if {$name in $integers} {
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
        lappend overrides -Pshavix_model_tb.$name=$value
    }

    file mkdir $dir
    set dir [file normalize $dir]
    set image [file join $dir loop.vvp]
    set path [file join $dir bits.txt]
    file delete -force $image $path

    # Compile and run
    call iverilog -g2012 -o $image {*}$overrides \
        [file join $model shavix_model.sv] [file join $model shavix_model_tb.sv]
    set output [call vvp -n $image +bits=$path]

    # Report lines
    set result {}
    foreach name {peak_v1 peak_v2 clocks} {
        if {![regexp -line "^$name (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            error "vvp printed no $name:\n$output"
        }
        dict set result $name $value
    }
    dict set result bits [bits $path [dict get $result clocks]]
    return [dict remove $result clocks]
}
