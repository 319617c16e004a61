# ----------------------------------------------------------------------------
# noise.tcl    integ1 noise bench, referred at the virtual grounds
# ----------------------------------------------------------------------------
#
# tclsh noise.tcl   (a command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
#                    SIGNOFF_DIR and the mode)

source [file join [file dirname [info script]] command.tcl]
source [file join [file dirname [info script]] spectrum.tcl]

namespace eval noise {
    # Cs1/Ci1, 6 and 12 equal cap_cmim units, and Ci1 at the kit's typical
    # 1.5 fF/um2 and 0.19 fF/um
    variable ratio      0.5
    variable ci1        6.13e-12
    variable low        20.0
    variable audio      20e3
    variable listening  4e3
    variable cp_at      1e6
    variable tolerance  0.05
    variable path_limit 0.1
    variable tail_limit 0.1
}

# Wiring capacitance of the virtual grounds, mean of the nets
# The capacitor cards of integ1 in the cut netlist that touch each net, in
# farads.
proc noise::wiring {netlist nets} {
    set subckts [dict get [cutgates::read $netlist] subckts]
    if {![dict exists $subckts integ1]} {
        error "$netlist: no subcircuit integ1"
    }
    set total 0.0
    foreach net $nets {
        foreach card [dict get $subckts integ1 cards] {
            lassign $card line words
            if {[llength $words] < 4 || ![string match -nocase c* [lindex $words 0]]} continue
            if {$net ni [lrange $words 1 2]} continue
            if {[catch {cutgates::number [lindex $words 3]} value]} {
                error "$netlist:$line: no value in \"$words\""
            }
            set total [expr {$total + $value}]
        }
    }
    return [expr {$total / [llength $nets]}]
}

# Figures and failed checks of one run folder
# fs is the clock rate; the white density is the lowest input density up
# to fs/2.
#
# Every noise source of OTA1 is a drain current, and in the clocked
# integrator a slow voltage at the virtual grounds moves Cs1 times it into
# Ci1 each clock, as an input of that voltage would. The referral bench
# holds the clocked input equivalent of a drain current to its static
# virtual-ground shift within 5 % of one (the referral_current row), so the
# input-referred density is the virtual grounds' own. The cut at the gates
# refers a drain current 1 + Cp/(Cs1 + Ci1 + Cw) too high, and its figure
# is kept for reference only.
proc noise::measure {dir fs wiring} {
    variable ratio
    variable ci1
    variable low
    variable audio
    variable listening
    variable cp_at
    variable tolerance
    variable path_limit
    variable tail_limit

    lassign [spectrum::column [spectrum::read [file join $dir vg_noise.txt]] onoise_spectrum] \
        frequencies input
    set figures [dict create]
    dict set figures density_nv [expr {[spectrum::average $frequencies $input $low $audio] * 1e9}]
    dict set figures density_4k_nv [expr {[spectrum::average $frequencies $input $low $listening] * 1e9}]
    dict set figures white_nv [expr {[spectrum::lowest $frequencies $input $low [expr {$fs / 2}]] * 1e9}]

    # Noise bandwidth of a drain current at the Cs1 top plates
    # The integral of the squared transfer, normalised, over the sweep and
    # beyond it as the power law of its last decade. The transfer has a
    # shelf between its corner and about 110 MHz, which a single pole from
    # the corner leaves out.
    set table [spectrum::read [file join $dir drain_ac.txt]]
    lassign [spectrum::column $table top] top_frequencies tops
    set top_lf [lindex $tops 0]
    set squares [lmap value $tops {expr {pow($value / $top_lf, 2)}}]
    set start [lindex $top_frequencies 0]
    set end [lindex $top_frequencies end]
    set body [spectrum::band $top_frequencies $squares $start $end]
    set last [lindex $squares end]
    set slope [expr {log($last / [spectrum::at $top_frequencies $squares [expr {$end / 10}]]) / log(10)}]
    set tail [expr {$slope < -1 ? $last * $end / (-1 - $slope) : 0.0}]
    dict set figures corner_mhz [expr {[spectrum::corner $top_frequencies $tops] / 1e6}]
    dict set figures bandwidth_mhz [expr {($body + $tail) / 1e6}]
    set transfer [lindex [spectrum::column $table transfer] 1 0]
    dict set figures transimpedance_kohm [expr {$transfer / 1e3}]

    # Cut-referred density, for reference
    set cut_gain [spectrum::column [spectrum::read [file join $dir cut_ac.txt]] gain]
    set cut_noise [spectrum::column [spectrum::read [file join $dir cut_noise.txt]] onoise_spectrum]
    lassign [spectrum::refer $cut_noise $cut_gain] cut_frequencies cut_input
    dict set figures cut_density_nv [expr {[spectrum::average $cut_frequencies $cut_input $low $audio] * 1e9}]

    # Cp of each side with the virtual grounds held
    set table [spectrum::read [file join $dir cp_ac.txt]]
    lassign [spectrum::column $table cp] cp_frequencies cp_values
    lassign [spectrum::column $table cpn] cpn_frequencies cpn_values
    set cp [spectrum::at $cp_frequencies $cp_values $cp_at]
    set cpn [spectrum::at $cpn_frequencies $cpn_values $cp_at]
    dict set figures cp_pf [expr {$cp * 1e12}]

    # Gain check
    # Cp sits on the gate side of the cut source, where the loop holds the
    # voltage near zero, so the gain is (Cs1 + Ci1 + Cw)/Ci1 and not
    # (Cs1 + Ci1 + Cp)/Ci1. Cw is the extracted wiring on the network side,
    # none in the schematic.
    set gain [lindex $cut_gain 1 0]
    set expected [expr {1 + $ratio + $wiring / $ci1}]
    dict set figures cw_pf [expr {$wiring * 1e12}]
    dict set figures gain_lf $gain
    dict set figures gain_expected $expected

    # DC paths raised, both referrals
    lassign [spectrum::column [spectrum::read [file join $dir open_vg_noise.txt]] onoise_spectrum] \
        open_frequencies open_input
    set open [expr {[spectrum::average $open_frequencies $open_input $low $audio] * 1e9}]
    set change [expr {100 * abs($open / [dict get $figures density_nv] - 1)}]
    set open_gain [spectrum::column [spectrum::read [file join $dir open_ac.txt]] gain]
    set open_noise [spectrum::column [spectrum::read [file join $dir open_noise.txt]] onoise_spectrum]
    lassign [spectrum::refer $open_noise $open_gain] open_frequencies open_input
    set open [expr {[spectrum::average $open_frequencies $open_input $low $audio] * 1e9}]
    set change [expr {max($change, 100 * abs($open / [dict get $figures cut_density_nv] - 1))}]
    dict set figures path_change_pct $change

    set hold_gain [spectrum::column [spectrum::read [file join $dir hold_ac.txt]] gain]
    set hold_noise [spectrum::column [spectrum::read [file join $dir hold_noise.txt]] onoise_spectrum]
    lassign [spectrum::refer $hold_noise $hold_gain] hold_frequencies hold_input
    dict set figures hold_density_nv [expr {[spectrum::average $hold_frequencies $hold_input $low $audio] * 1e9}]

    set failures {}
    if {abs($gain / $expected - 1) > $tolerance} {
        lappend failures "the cut-to-v1 gain [format %.4f $gain] is more than 5 % from (Cs1 + Ci1 + Cw)/Ci1 = [format %.4f $expected]"
    }
    if {$change > $path_limit} {
        lappend failures "the bench-only DC paths change the noise by [format %.3f $change] %"
    }
    if {$transfer <= 0 || abs($top_lf / $transfer - 1) > $tolerance} {
        lappend failures "the Cs1 top plates do not follow the virtual grounds at [lindex $top_frequencies 0] Hz"
    }
    if {$slope >= -1} {
        lappend failures "the top plates' squared transfer falls as f^[format %.2f $slope] in the sweep's last decade, so its noise bandwidth has no limit"
    } elseif {$tail > $tail_limit * ($body + $tail)} {
        lappend failures "the top plates' noise bandwidth beyond [format %.3g $end] Hz is [format %.3g [expr {$tail / 1e6}]] MHz, more than a tenth of the whole"
    }
    if {$cp <= 0 || abs($cpn / $cp - 1) > $tolerance} {
        lappend failures "Cp of the two sides, [format %.4g $cp] and [format %.4g $cpn] F, is not positive and matched"
    }
    return [list $figures $failures]
}

# Both noise decks in the run folder of a command bench
# Returns the figures, the failed checks, the cuts, the integ1 it read and
# the pair's drain nets.
proc noise::run {settings} {
    if {[regexp -nocase {\mklu\M} [dict get $settings options]]} {
        error "the header selects KLU, which breaks .noise"
    }
    set dir [dict get $settings dir]
    set source "(integ1 [cutgates::integ1_kind [dict get $settings netlist]])"
    lassign [command::cut $settings {vgp vgn}] netlist cuts
    lassign [command::drain_source $settings xdut] source_card drains
    lassign [command::top_probe $settings xdut] probe_card
    command::spiceinit $dir
    command::deck [file join $command::root benches noise.sp] [file join $dir noise.sp] $settings \
        $netlist {} [list $source_card $probe_card]
    command::ngspice $dir noise.sp noise.log
    command::variant $dir noise.sp noise_cp.sp [command::nodeset $dir noise.sp] \
        [file join $command::root benches noise_cp.ctl]
    command::ngspice $dir noise_cp.sp noise_cp.log
    set fs [expr {[dict get $settings speed] > 0.5 ? 10.24e6 : 2.56e6}]
    lassign [measure $dir $fs [wiring $netlist {vgp vgn}]] figures failures
    return [list $figures $failures $cuts $source $drains]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    if {[catch {noise::run [command::environment]} result]} {
        puts stderr "noise: $result"
        exit 1
    }
    lassign $result figures failures cuts source drains
    command::report noise $source $cuts $figures $failures [dict create drains $drains]
}
