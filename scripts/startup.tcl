# ----------------------------------------------------------------------------
# startup.tcl    clocks until both integrator common modes settle
# ----------------------------------------------------------------------------
#
# tclsh startup.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] wave.tcl]

namespace eval startup {}

# Worst common-mode error of the two integrators at one row
proc startup::error_at {row columns} {
    lassign $columns c1p c1n c2p c2n cvcm
    set vcm [lindex $row $cvcm]
    set e1 [expr {abs(([lindex $row $c1p] + [lindex $row $c1n]) / 2.0 - $vcm)}]
    set e2 [expr {abs(([lindex $row $c2p] + [lindex $row $c2n]) / 2.0 - $vcm)}]
    return [expr {max($e1, $e2)}]
}

# Clocks after clock 1 until the error stays within the band
# A record that ends outside the band reads one clock past its end.
proc startup::measure {dir {band 0.05}} {
    set timing [wave::timing [file join $dir startup_timing.txt] {t1 tclk clocks}]
    dict with timing {}
    set table [wave::read [file join $dir startup_cm.txt]]
    set columns {}
    foreach name {v1p v1n v2p v2n vcm} {
        lappend columns [wave::column $table $name]
    }
    set rows [lindex $table 1]
    set end [lindex $rows end 0]
    if {$end < $t1 + ($clocks - 0.5) * $tclk} {
        error "record ends at $end s, before clock $clocks"
    }
    set outside -1e99
    foreach row $rows {
        set error [error_at $row $columns]
        if {$error > $band} {
            set outside [lindex $row 0]
        }
    }
    set final [error_at [lindex $rows end] $columns]
    if {$final > $band} {
        set count [expr {int($clocks) + 1}]
    } elseif {$outside < $t1} {
        set count 0
    } else {
        set count [expr {int(ceil(($outside - $t1) / $tclk))}]
    }
    return [list $count $final]
}

if {[info exists argv0] && [file tail $argv0] eq "startup.tcl"} {
    if {[llength $argv]} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        set dir .
    }
    if {[catch {startup::measure $dir} result]} {
        puts stderr "startup: $result"
        exit 1
    }
    lassign $result count final
    puts "clocks = $count"
    puts "final_cm_mv = [format %.3f [expr {$final * 1e3}]]"
}
