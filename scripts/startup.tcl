# ----------------------------------------------------------------------------
# startup.tcl    clocks until both integrator common modes settle
# ----------------------------------------------------------------------------
#
# tclsh startup.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] cutgates.tcl]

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
# The common mode is read at every clock edge, where a phase ends and the
# next stage has sampled, so the kick at the start of each phase is not
# counted as start-up. A record that ends outside the band reads one clock
# past its end. The largest excursion between edges over the last 16 clocks
# is returned as the kick.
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
    if {$end < $t1 + $clocks * $tclk} {
        error "record ends at $end s, before clock $clocks"
    }

    # edge samples
    set times {}
    for {set half 0} {$half <= 2 * int($clocks)} {incr half} {
        lappend times [expr {$t1 + $half * $tclk / 2.0}]
    }
    set samples {}
    foreach name {v1p v1n v2p v2n vcm} {
        lappend samples [wave::sample $table $name $times]
    }
    set outside -1
    set final 0.0
    for {set index 0} {$index < [llength $times]} {incr index} {
        set row [list [lindex $times $index]]
        foreach column $samples {
            lappend row [lindex $column $index]
        }
        set final [error_at $row {1 2 3 4 5}]
        if {$final > $band} {
            set outside $index
        }
    }
    if {$final > $band} {
        set count [expr {int($clocks) + 1}]
    } else {
        set count [expr {int(ceil(($outside + 1) / 2.0))}]
    }

    # kick between edges
    set kick 0.0
    set from [expr {$t1 + ($clocks - 16) * $tclk}]
    foreach row $rows {
        if {[lindex $row 0] >= $from} {
            set kick [expr {max($kick, [error_at $row $columns])}]
        }
    }
    return [list $count $final $kick]
}

if {[info exists argv0] && [file tail $argv0] eq "startup.tcl"} {
    if {[catch {
        set dir [wave::directory $argv]
        set source "(integ1 [cutgates::integ1_kind [file join $dir cells.spice]])"
        startup::measure $dir
    } result]} {
        puts stderr "startup: $result"
        exit 1
    }
    lassign $result count final kick
    puts "clocks = $count $source"
    puts "final_cm_mv = [format %.3f [expr {$final * 1e3}]] $source"
    puts "kick_cm_mv = [format %.3f [expr {$kick * 1e3}]] $source"
}
