# ----------------------------------------------------------------------------
# noise.tcl    integ1 noise bench, cut at OTA1's input gates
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
proc noise::measure {dir fs wiring} {
    variable ratio
    variable ci1
    variable low
    variable audio
    variable listening
    variable cp_at
    variable tolerance
    variable path_limit

    set cut_gain [spectrum::column [spectrum::read [file join $dir cut_ac.txt]] gain]
    set cut_noise [spectrum::column [spectrum::read [file join $dir cut_noise.txt]] onoise_spectrum]
    lassign [spectrum::refer $cut_noise $cut_gain] frequencies input

    set figures [dict create]
    dict set figures density_nv [expr {[spectrum::average $frequencies $input $low $audio] * 1e9}]
    dict set figures density_4k_nv [expr {[spectrum::average $frequencies $input $low $listening] * 1e9}]
    dict set figures white_nv [expr {[spectrum::lowest $frequencies $input $low [expr {$fs / 2}]] * 1e9}]

    # Single-pole noise bandwidth
    # Above about 100 MHz the cut source drives the gate capacitance against
    # the switch resistance, so the gain levels off near 40 % and the plain
    # integral of the squared gain has no limit.
    lassign $cut_gain gain_frequencies gains
    set corner [spectrum::corner $gain_frequencies $gains]
    dict set figures corner_mhz [expr {$corner / 1e6}]
    dict set figures bandwidth_mhz [expr {acos(-1) / 2 * $corner / 1e6}]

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
    set gain [lindex $gains 0]
    set expected [expr {1 + $ratio + $wiring / $ci1}]
    dict set figures cw_pf [expr {$wiring * 1e12}]
    dict set figures gain_lf $gain
    dict set figures gain_expected $expected

    set open_gain [spectrum::column [spectrum::read [file join $dir open_ac.txt]] gain]
    set open_noise [spectrum::column [spectrum::read [file join $dir open_noise.txt]] onoise_spectrum]
    lassign [spectrum::refer $open_noise $open_gain] open_frequencies open_input
    set open [expr {[spectrum::average $open_frequencies $open_input $low $audio] * 1e9}]
    set change [expr {100 * abs($open / [dict get $figures density_nv] - 1)}]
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
    if {$cp <= 0 || abs($cpn / $cp - 1) > $tolerance} {
        lappend failures "Cp of the two sides, [format %.4g $cp] and [format %.4g $cpn] F, is not positive and matched"
    }
    return [list $figures $failures]
}

# Both noise decks in the run folder of a command bench
# Returns the figures, the failed checks, the cuts and the integ1 it read.
proc noise::run {settings} {
    if {[regexp -nocase {\mklu\M} [dict get $settings options]]} {
        error "the header selects KLU, which breaks .noise"
    }
    set dir [dict get $settings dir]
    set source "(integ1 [cutgates::integ1_kind [dict get $settings netlist]])"
    lassign [command::cut $settings {vgp vgn}] netlist cuts
    command::spiceinit $dir
    command::deck [file join $command::root benches noise.sp] [file join $dir noise.sp] $settings $netlist
    command::ngspice $dir noise.sp noise.log
    command::variant $dir noise.sp noise_cp.sp [command::nodeset $dir noise.sp] \
        [file join $command::root benches noise_cp.ctl]
    command::ngspice $dir noise_cp.sp noise_cp.log
    set fs [expr {[dict get $settings speed] > 0.5 ? 10.24e6 : 2.56e6}]
    lassign [measure $dir $fs [wiring $netlist {vgp vgn}]] figures failures
    return [list $figures $failures $cuts $source]
}

if {[info exists argv0] && [file tail $argv0] eq "noise.tcl"} {
    if {[catch {noise::run [command::environment]} result]} {
        puts stderr "noise: $result"
        exit 1
    }
    lassign $result figures failures cuts source
    command::report noise $source $cuts $figures $failures
}
