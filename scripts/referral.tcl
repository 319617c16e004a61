# ----------------------------------------------------------------------------
# referral.tcl    unity referral of OTA1's input to the modulator input
# ----------------------------------------------------------------------------
#
# tclsh referral.tcl ?DECK?   (a command bench; DECK defaults to
#                              benches/referral.sp)

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] dcmean.tcl]

namespace eval referral {
    variable level 0.3
}

# Settings of the two runs
# A slow differential voltage dv at the virtual grounds acts on Cs1 like an
# input of dv. The loop holds the gate sides together, so a cut source
# s_p - s_n moves the virtual grounds by -(s_p - s_n), and the cut run sets
# s_p - s_n = -0.3 V to stand for an input of +0.3 V.
proc referral::runs {} {
    variable level
    set half [expr {$level / 2}]
    return [list \
        cut   [list xin 0 cut_vgp_dc [expr {-$half}] cut_vgn_dc $half] \
        input [list xin $level cut_vgp_dc 0 cut_vgn_dc 0]]
}

# Equivalent input of one run, on the +-1 scale of the bitstream
# The first integrator obeys v1[n+1] = v1[n] + (x - y vfs)/2, so over N
# clocks the bitstream mean falls short of x/vfs by 2 (v1 after the last
# clock - v1 before the first)/(N vfs). Adding that back removes the error
# of the finite window, about one bit in 256 at 0.3 V. v1 is read in the
# middle of p1, where integ1 holds.
proc referral::equivalent {dir} {
    lassign [dcmean::measure $dir] mean distance count
    set timing [wave::timing [file join $dir dc_timing.txt] {t1 tclk vfs first last}]
    dict with timing {}
    set table [wave::read [file join $dir dc_dout.txt]]
    set before [expr {$t1 + ($first - 1) * $tclk + $tclk / 4}]
    set after [expr {$t1 + $last * $tclk + $tclk / 4}]
    lassign [wave::sample $table v1 [list $before $after]] start end
    set equivalent [expr {$mean + 2 * ($end - $start) / ($count * $vfs)}]
    return [list $equivalent $mean]
}

# Gain from the two run folders
# The input run must read a clear mean, or the ratio means nothing. The
# raw ratio of the bitstream means is returned beside the gain.
proc referral::gain {cut_dir input_dir} {
    lassign [equivalent $cut_dir] cut cut_mean
    lassign [equivalent $input_dir] input input_mean
    if {abs($input) < 0.1 || abs($input_mean) < 0.1} {
        error "the input run's mean, $input_mean, is too small to refer to"
    }
    return [list [expr {$cut / $input}] $cut_mean $input_mean [expr {$cut_mean / $input_mean}]]
}

# Both runs at once, each in its own folder
proc referral::simulate {settings template} {
    set pipes {}
    foreach {name parameters} [runs] {
        set dir [file join [dict get $settings dir] $name]
        file mkdir $dir
        command::spiceinit $dir
        command::deck $template [file join $dir referral.sp] $settings \
            [dict get $settings cut_netlist] $parameters
        set here [pwd]
        cd $dir
        lappend pipes $name [open "|ngspice -b referral.sp >& referral.log" w]
        cd $here
    }
    set failed {}
    foreach {name pipe} $pipes {
        if {[catch {close $pipe}]} {
            lappend failed $name
        }
    }
    foreach {name pipe} $pipes {
        set dir [file join [dict get $settings dir] $name]
        if {$name in $failed} {
            error "ngspice failed in the $name run, see $dir/referral.log"
        }
        command::check_log [file join $dir referral.log]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "referral.tcl"} {
    set template [file join $command::root benches referral.sp]
    if {[llength $argv]} {
        set template [file normalize [lindex $argv 0]]
    }
    if {[catch {
        set settings [command::environment]
        set source "(integ1 [cutgates::integ1_kind [dict get $settings netlist]])"
        lassign [command::cut $settings {vgp vgn}] netlist cuts
        dict set settings cut_netlist $netlist
        referral::simulate $settings $template
        set dir [dict get $settings dir]
        referral::gain [file join $dir cut] [file join $dir input]
    } result]} {
        puts stderr "referral: $result"
        exit 1
    }
    lassign $result gain cut_mean input_mean raw
    puts "mean_cut = [format %.5f $cut_mean] $source"
    puts "mean_input = [format %.5f $input_mean] $source"
    puts "gain_raw = [format %.5f $raw] $source"
    puts "gain = [format %.5f $gain] $source"
}
