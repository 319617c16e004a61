# ----------------------------------------------------------------------------
# dcmean.tcl    bitstream mean and its error for the dc bench
# ----------------------------------------------------------------------------
#
# tclsh dcmean.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR, else .)

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] cutgates.tcl]

namespace eval dcmean {}

# Bits of clocks first to last
# Clock k decides at the end of its p1 and dout holds that bit until the
# next decision, so the bit of clock k is read at the rising edge of k + 1.
proc dcmean::bits {table t1 period vdd first last} {
    set times {}
    for {set clock $first} {$clock <= $last} {incr clock} {
        lappend times [expr {$t1 + $clock * $period}]
    }
    set bits {}
    foreach value [wave::sample $table v(dout) $times] time $times {
        if {abs($value - $vdd / 2.0) < 0.3 * $vdd} {
            error "dout undecided ([format %.3f $value] V) at [format %.4g $time] s"
        }
        lappend bits [expr {$value > $vdd / 2.0 ? 1 : -1}]
    }
    return $bits
}

# Mean on a +-1 scale, error as the distance from the target
proc dcmean::measure {dir {target 0.5}} {
    set timing [wave::timing [file join $dir dc_timing.txt] {t1 tclk vdd first last}]
    dict with timing {}
    set table [wave::read [file join $dir dc_dout.txt]]
    set bits [bits $table $t1 $tclk $vdd [expr {int($first)}] [expr {int($last)}]]
    set mean [expr {[tcl::mathop::+ {*}$bits] / double([llength $bits])}]
    return [list $mean [expr {abs($mean - $target)}] [llength $bits]]
}

if {[info exists argv0] && [file tail $argv0] eq "dcmean.tcl"} {
    if {[catch {
        set dir [wave::directory $argv]
        set source "(integ1 [cutgates::integ1_kind [file join $dir cells.spice]])"
        set power [dict get [wave::timing [file join $dir dc_power.txt] power_mw] power_mw]
        dcmean::measure $dir
    } result]} {
        puts stderr "dcmean: $result"
        exit 1
    }
    lassign $result mean error count
    puts "mean = [format %.5f $mean] $source"
    puts "error = [format %.5f $error] $source"
    puts "bits = $count $source"
    puts "power_mw = [format %.5g $power] $source"
}
