# ----------------------------------------------------------------------------
# referral.tcl    referral of OTA1's input and drains to the modulator input
# ----------------------------------------------------------------------------
#
# tclsh referral.tcl ?DECK?   (a command bench; DECK defaults to
#                              benches/referral.sp)

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] dcmean.tcl]

namespace eval referral {
    variable level   0.3
    variable current 20e-6
    variable jobs    2
    # Smallest static shift to refer to, 8.2 mV at tt
    variable least   1e-3
}

# Settings of the four runs
# A slow differential voltage dv at the virtual grounds acts on Cs1 like an
# input of dv. The loop holds the gate sides together, so a cut source
# s_p - s_n moves the virtual grounds by -(s_p - s_n), and the cut run sets
# s_p - s_n = -0.3 V to stand for an input of +0.3 V. The current runs put
# +I and -I across the pair's drains with no input.
proc referral::runs {} {
    variable level
    variable current
    set half [expr {$level / 2}]
    return [list \
        cut   [list xin 0 cut_vgp_dc [expr {-$half}] cut_vgn_dc $half drain_i_dc 0] \
        input [list xin $level cut_vgp_dc 0 cut_vgn_dc 0 drain_i_dc 0] \
        plus  [list xin 0 cut_vgp_dc 0 cut_vgn_dc 0 drain_i_dc $current] \
        minus [list xin 0 cut_vgp_dc 0 cut_vgn_dc 0 drain_i_dc [expr {-$current}]]]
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

# Gain of the current referral
# The static shift is half the difference of the differential virtual
# ground at +I and at -I, and the clocked equivalent half the difference of
# the two runs' equivalent inputs, so the offset of each cancels. Each run
# records its own current, which must be +I and -I of the static run.
proc referral::current_gain {plus_dir minus_dir static_path} {
    variable least
    set static [wave::timing $static_path {current plus minus}]
    dict for {key value} $static {
        wave::finite $value "$static_path: $key"
    }
    set current [dict get $static current]
    set shift [expr {([dict get $static plus] - [dict get $static minus]) / 2}]
    if {abs($shift) < $least} {
        error "the static shift, [format %.4g $shift] V at [format %.4g $current] A, is too small to refer to"
    }

    set vfs {}
    foreach {dir sign} [list $plus_dir 1 $minus_dir -1] {
        set timing [wave::timing [file join $dir dc_timing.txt] {vfs current}]
        set run [dict get $timing current]
        if {abs($run - $sign * $current) > 1e-6 * abs($current)} {
            error "$dir ran at [format %.4g $run] A, not [format %.4g [expr {$sign * $current}]] A"
        }
        lappend vfs [dict get $timing vfs]
    }
    if {[lindex $vfs 0] != [lindex $vfs 1]} {
        error "the current runs have different full scales ([join $vfs { and }] V)"
    }

    set plus [lindex [equivalent $plus_dir] 0]
    set minus [lindex [equivalent $minus_dir] 0]
    set clocked [expr {($plus - $minus) / 2 * [lindex $vfs 0]}]
    return [list [expr {$clocked / $shift}] $clocked $shift $plus $minus]
}

# Static shift in the noise testbench's integration phase
proc referral::static {settings dir} {
    variable current
    file mkdir $dir
    command::spiceinit $dir
    lassign [command::drain_source $settings xdut] card
    command::deck [file join $command::root benches noise.sp] [file join $dir noise.sp] $settings \
        [dict get $settings cut_netlist] {} [list $card]
    command::variant $dir noise.sp static.sp [list ".csparam drain_current = $current"] \
        [file join $command::root benches referral_static.ctl]
    command::ngspice $dir static.sp static.log
    return [file join $dir static_shift.txt]
}

# Every transient, at most jobs at once, each in its own folder
proc referral::simulate {settings template} {
    variable jobs
    lassign [command::drain_source $settings xdut.xi1] card
    set names {}
    foreach {name parameters} [runs] {
        set dir [file join [dict get $settings dir] $name]
        file mkdir $dir
        command::spiceinit $dir
        command::deck $template [file join $dir referral.sp] $settings \
            [dict get $settings cut_netlist] $parameters [list $card]
        lappend names $name
    }

    set failed {}
    for {set first 0} {$first < [llength $names]} {incr first $jobs} {
        set pipes {}
        foreach name [lrange $names $first [expr {$first + $jobs - 1}]] {
            set here [pwd]
            cd [file join [dict get $settings dir] $name]
            lappend pipes $name [open "|ngspice -b referral.sp >& referral.log" w]
            cd $here
        }
        foreach {name pipe} $pipes {
            if {[catch {close $pipe}]} {
                lappend failed $name
            }
        }
    }
    foreach name $names {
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
        set dir [dict get $settings dir]
        set drains [lindex [command::drain_source $settings xdut] 1]
        set static [referral::static $settings [file join $dir static]]
        referral::simulate $settings $template
        list [referral::gain [file join $dir cut] [file join $dir input]] \
             [referral::current_gain [file join $dir plus] [file join $dir minus] $static]
    } result]} {
        puts stderr "referral: $result"
        exit 1
    }
    lassign $result voltage current
    lassign $voltage gain cut_mean input_mean raw
    lassign $current current_gain clocked shift plus minus
    dict for {net drain} $drains {
        puts "drain of the $net device: $drain $source"
    }
    puts "mean_cut = [format %.5f $cut_mean] $source"
    puts "mean_input = [format %.5f $input_mean] $source"
    puts "gain_raw = [format %.5f $raw] $source"
    puts "gain = [format %.5f $gain] $source"
    puts "equivalent_plus = [format %.6f $plus] $source"
    puts "equivalent_minus = [format %.6f $minus] $source"
    puts "clocked_mv = [format %.5f [expr {$clocked * 1e3}]] $source"
    puts "static_mv = [format %.5f [expr {$shift * 1e3}]] $source"
    puts "current_gain = [format %.5f $current_gain] $source"
}
