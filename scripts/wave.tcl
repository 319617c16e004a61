# ----------------------------------------------------------------------------
# wave.tcl    readers for ngspice wrdata files and bench timing files
# ----------------------------------------------------------------------------

namespace eval wave {}

# wrdata table
# Expects a header of vector names (wr_vecnames) over one scale column
# (wr_singlescale). Every row must parse. Time must never decrease, and a
# frequency scale must rise.
proc wave::read {path {scale time}} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "$path: fewer than two samples"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne $scale} {
        error "$path: first column is not $scale"
    }
    set width [llength $names]
    set rows {}
    set last -1e99
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path:$number: expected $width columns"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: not a number: $value"
            }
        }
        set point [lindex $line 0]
        if {$scale eq "time" && $point < $last} {
            error "$path:$number: time goes back"
        }
        if {$scale ne "time" && $point <= $last} {
            error "$path:$number: $scale does not rise"
        }
        set last $point
        lappend rows $line
    }
    return [list $names $rows]
}

# Lines of a text file, trimmed
proc wave::lines {path} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    return [split [string trim $text] \n]
}

# Finite number, never NaN or infinite, which Tcl also reads as doubles
proc wave::finite {value where} {
    if {![string is double -strict $value] || $value != $value || abs($value) > 1e300} {
        error "$where: not a number: $value"
    }
    return $value
}

# Column index by vector name
proc wave::column {table name} {
    set index [lsearch -exact [lindex $table 0] $name]
    if {$index < 0} {
        error "no vector $name"
    }
    return $index
}

# Linear interpolation of one column at the given times (ascending)
proc wave::sample {table name times} {
    set column [column $table $name]
    set rows [lindex $table 1]
    set count [llength $rows]
    set first [lindex $rows 0 0]
    set final [lindex $rows end 0]
    set index 0
    set values {}
    foreach time $times {
        if {$time < $first || $time > $final} {
            error "sample time $time outside the record ($first to $final)"
        }
        while {$index < $count - 2 && [lindex $rows [expr {$index + 1}] 0] < $time} {
            incr index
        }
        set row0 [lindex $rows $index]
        set row1 [lindex $rows [expr {$index + 1}]]
        set t0 [lindex $row0 0]
        set t1 [lindex $row1 0]
        set v0 [lindex $row0 $column]
        set v1 [lindex $row1 $column]
        if {$t1 == $t0} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Timing file
# One line of name and value pairs, as echoed by a bench.
proc wave::timing {path keys} {
    if {![file readable $path]} {
        error "$path: missing"
    }
    set chan [open $path r]
    set line [string trim [::read $chan]]
    close $chan
    if {[llength $line] % 2} {
        error "$path: odd number of words"
    }
    set result [dict create]
    foreach {key value} $line {
        if {![string is double -strict $value]} {
            error "$path: $key is not a number: $value"
        }
        dict set result $key $value
    }
    foreach key $keys {
        if {![dict exists $result $key]} {
            error "$path: no $key"
        }
    }
    return $result
}

# Run folder of a post script
# The first argument, else $SIGNOFF_DIR, else the current folder.
proc wave::directory {arguments} {
    global env
    if {[llength $arguments]} {
        return [lindex $arguments 0]
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        return $env(SIGNOFF_DIR)
    }
    return .
}
