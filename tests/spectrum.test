# ----------------------------------------------------------------------------
# spectrum.test    known spectra and bad sweeps for spectrum.tcl and noise.tcl
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts noise.tcl]

set scratch [file join [temporaryDirectory] spectrum_scratch]
file mkdir $scratch

# Synthetic sweeps
# 20 points a decade from 20 Hz to 2 GHz, as the noise bench sweeps. The
# input noise is 5 nV/rtHz white plus 1/f noise of 20 nV/rtHz at 1 kHz,
# and the gain is 1.5 with one pole at 40 MHz. At the virtual grounds the
# noise is the input noise itself, and the cut refers it 1.45 times too
# high. A drain current reaches the virtual grounds through 400 ohms with
# one pole at 200 MHz, and the Cs1 top plates with one pole at 40 MHz.
set white 5e-9
set flicker [expr {20e-9 * 20e-9 * 1e3}]
set frequencies {}
for {set k 0} {$k <= 160} {incr k} {
    lappend frequencies [expr {20.0 * pow(10, $k / 20.0)}]
}

proc gain {frequency {dc 1.5} {pole 40e6}} {
    return [expr {$dc / sqrt(1 + pow($frequency / $pole, 2))}]
}

proc write_sweep {path names rows} {
    set chan [open $path w]
    puts $chan " frequency [join $names { }]"
    foreach row $rows {
        puts $chan " [join $row { }]"
    }
    close $chan
}

# Noise bench files for gain scale, extra noise of the raised paths and the
# gain of the top plates against the virtual grounds
proc write_bench {dir {dc 1.5} {open_factor 1.0} {cp 2.5e-12} {top 1.0}} {
    file mkdir $dir
    set gains {}
    set noises {}
    set opens {}
    set vg_noises {}
    set vg_opens {}
    set transfers {}
    set holds {}
    set hold_noises {}
    set cps {}
    foreach frequency $::frequencies {
        set input [expr {sqrt($::white * $::white + $::flicker / $frequency)}]
        set g [gain $frequency $dc]
        lappend gains [list $frequency $g]
        lappend noises [list $frequency [expr {1.45 * $input * $g}]]
        lappend opens [list $frequency [expr {1.45 * $input * $open_factor * $g}]]
        lappend vg_noises [list $frequency $input]
        lappend vg_opens [list $frequency [expr {$input * $open_factor}]]
        lappend transfers [list $frequency [gain $frequency 400 200e6] [gain $frequency [expr {400 * $top}]]]
        lappend holds [list $frequency [gain $frequency 0.5]]
        lappend hold_noises [list $frequency [expr {3 * $input * [gain $frequency 0.5]}]]
        lappend cps [list $frequency $cp $cp]
    }
    write_sweep $dir/cut_ac.txt gain $gains
    write_sweep $dir/cut_noise.txt onoise_spectrum $noises
    write_sweep $dir/vg_noise.txt onoise_spectrum $vg_noises
    write_sweep $dir/open_ac.txt gain $gains
    write_sweep $dir/open_noise.txt onoise_spectrum $opens
    write_sweep $dir/open_vg_noise.txt onoise_spectrum $vg_opens
    write_sweep $dir/drain_ac.txt {transfer top} $transfers
    write_sweep $dir/hold_ac.txt gain $holds
    write_sweep $dir/hold_noise.txt onoise_spectrum $hold_noises
    write_sweep $dir/cp_ac.txt {cp cpn} $cps
}

proc expected_density {low high} {
    set power [expr {$::white * $::white * ($high - $low) + $::flicker * log($high / $low)}]
    return [expr {sqrt($power / ($high - $low)) * 1e9}]
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value / $expected - 1) < $tolerance}
}

# Known answers
test spectrum-flicker "1/f power is exact over a band" -body {
    set powers [lmap f $frequencies {expr {$flicker / $f}}]
    near [spectrum::band $frequencies $powers 20 20e3] [expr {$flicker * log(1000)}] 1e-9
} -result 1

test spectrum-edges "band edges between points are interpolated" -body {
    set powers [lmap f $frequencies {expr {$white * $white}}]
    near [spectrum::band $frequencies $powers 30 4e3] [expr {$white * $white * 3970}] 1e-9
} -result 1

test spectrum-corner "corner of a single pole" -body {
    near [spectrum::corner $frequencies [lmap f $frequencies {gain $f}]] 40e6 2e-3
} -result 1

test spectrum-lowest "lowest value inside a window" -body {
    spectrum::lowest {1 2 3 4} {5 1 2 0.5} 1.5 3.5
} -result 1

test noise-figures "bench figures from synthetic sweeps" -body {
    write_bench $scratch/good
    lassign [noise::measure $scratch/good 10.24e6 0.0] figures failures
    list [near [dict get $figures density_nv] [expected_density 20 20e3]] \
         [near [dict get $figures density_4k_nv] [expected_density 20 4e3]] \
         [near [dict get $figures white_nv] [expr {sqrt($white * $white + $flicker / 5.12e6) * 1e9}] 1e-2] \
         [near [dict get $figures bandwidth_mhz] [expr {acos(-1) / 2 * 40}] 1e-3] \
         [near [dict get $figures transimpedance_kohm] 0.4 1e-6] \
         [near [dict get $figures cp_pf] 2.5] \
         [near [dict get $figures gain_lf] 1.5 1e-6] \
         [near [dict get $figures hold_density_nv] [expr {3 * [expected_density 20 20e3]}]] \
         $failures
} -result {1 1 1 1 1 1 1 1 {}}

test noise-virtual-ground "the row's density is the virtual grounds' own, not the cut's" -body {
    write_bench $scratch/ground
    lassign [noise::measure $scratch/ground 10.24e6 0.0] figures
    list [format %.3f [expr {[dict get $figures density_nv] / [expected_density 20 20e3]}]] \
         [format %.3f [expr {[dict get $figures cut_density_nv] / [dict get $figures density_nv]}]]
} -result {1.000 1.450}

test noise-referred "the cut figure is referred by the gain, not multiplied" -body {
    write_bench $scratch/referred
    lassign [noise::measure $scratch/referred 10.24e6 0.0] figures
    format %.3f [expr {[dict get $figures cut_density_nv] / [expected_density 20 20e3]}]
} -result 1.450

test noise-top-plates "the bandwidth is the top plates', not the virtual grounds'" -body {
    write_bench $scratch/top
    lassign [noise::measure $scratch/top 10.24e6 0.0] figures
    list [format %.1f [dict get $figures corner_mhz]] [format %.1f [dict get $figures bandwidth_mhz]]
} -result {40.0 62.8}

# The squared transfer is half a pole at 20 MHz and half a pole at 100 MHz,
# so its noise bandwidth is pi/2 (10 + 50) MHz and its corner sqrt(5)
# times 20 MHz.
test noise-bandwidth-shelf "a shelf above the corner counts in full" -body {
    write_bench $scratch/shelf
    set rows {}
    foreach frequency $frequencies {
        set square [expr {0.5 / (1 + pow($frequency / 20e6, 2)) + 0.5 / (1 + pow($frequency / 100e6, 2))}]
        lappend rows [list $frequency [gain $frequency 400 200e6] [expr {400 * sqrt($square)}]]
    }
    write_sweep $scratch/shelf/drain_ac.txt {transfer top} $rows
    lassign [noise::measure $scratch/shelf 10.24e6 0.0] figures failures
    list [near [dict get $figures bandwidth_mhz] [expr {acos(-1) / 2 * 60}] 5e-3] \
         [format %.1f [dict get $figures corner_mhz]] $failures
} -result {1 44.7 {}}

test noise-top-level "a top-plate transfer that levels off fails" -body {
    write_bench $scratch/level
    set rows {}
    foreach frequency $frequencies {
        set square [expr {0.16 + 0.84 / (1 + pow($frequency / 40e6, 2))}]
        lappend rows [list $frequency [gain $frequency 400 200e6] [expr {400 * sqrt($square)}]]
    }
    write_sweep $scratch/level/drain_ac.txt {transfer top} $rows
    lassign [noise::measure $scratch/level 10.24e6 0.0] figures failures
    string match "the top plates' squared transfer falls as f^-0.0*no limit" [lindex $failures 0]
} -result 1

test noise-top-slow "a top-plate transfer that falls too slowly at the end fails" -body {
    write_bench $scratch/slow
    set rows {}
    foreach frequency $frequencies {
        lappend rows [list $frequency [gain $frequency 400 200e6] [gain $frequency 400 500e6]]
    }
    write_sweep $scratch/slow/drain_ac.txt {transfer top} $rows
    lassign [noise::measure $scratch/slow 10.24e6 0.0] figures failures
    string match "the top plates' noise bandwidth beyond*more than a tenth*" [lindex $failures 0]
} -result 1

test noise-top-lost "top plates that do not follow the virtual grounds fail the check" -body {
    write_bench $scratch/lost 1.5 1.0 2.5e-12 0.5
    lassign [noise::measure $scratch/lost 10.24e6 0.0] figures failures
    string match "the Cs1 top plates do not follow*" [lindex $failures 0]
} -result 1

test noise-gain-half "a gain half the expected one fails the check" -body {
    write_bench $scratch/half 0.75
    lassign [noise::measure $scratch/half 10.24e6 0.0] figures failures
    string match "the cut-to-v1 gain 0.7500*" [lindex $failures 0]
} -result 1

test noise-gain-cp "a gain of (Cs1 + Ci1 + Cp)/Ci1 fails the check" -body {
    write_bench $scratch/cp 1.9
    lassign [noise::measure $scratch/cp 10.24e6 0.0] figures failures
    llength $failures
} -result 1

test noise-paths "noise that moves with the DC paths fails the check" -body {
    write_bench $scratch/paths 1.5 1.01
    lassign [noise::measure $scratch/paths 10.24e6 0.0] figures failures
    string match "the bench-only DC paths*" [lindex $failures 0]
} -result 1

test noise-cp "a zero Cp fails" -body {
    write_bench $scratch/nocp 1.5 1.0 0
    noise::measure $scratch/nocp 10.24e6 0.0
} -returnCodes error -match glob -result {*is not positive}

test noise-wiring "wiring capacitance of the two virtual grounds, mean" -body {
    set path $scratch/wiring.spice
    set chan [open $path w]
    puts $chan ".subckt integ1 vgp vgn outp vss"
    puts $chan "C1 vgp vss 100f"
    puts $chan "C2 outp vgp 0.2p"
    puts $chan "C3 vgn vss 150f"
    puts $chan "X1 vgp outp cap_cmim w=18.2u l=18.2u"
    puts $chan ".ends"
    close $chan
    format %.4g [noise::wiring $path {vgp vgn}]
} -result 2.25e-13

test noise-wiring-other-cells "capacitors of other cells on a net of the same name are left out" -body {
    set path $scratch/wiring_cells.spice
    set chan [open $path w]
    puts $chan ".subckt integ1 vgp vgn vss\nC1 vgp vss 100f\nC2 vgn vss 100f\n.ends"
    puts $chan ".subckt other vgp vss\nC9 vgp vss 1p\n.ends"
    close $chan
    format %.4g [noise::wiring $path {vgp vgn}]
} -result 1e-13

test noise-gain-wiring "wiring on the network side raises the expected gain" -body {
    write_bench $scratch/wired 1.6
    lassign [noise::measure $scratch/wired 10.24e6 0.613e-12] figures failures
    list [format %.3f [dict get $figures gain_expected]] $failures
} -result {1.600 {}}

test noise-wiring-garbled "a capacitor with no value fails" -body {
    set path $scratch/wiring_bad.spice
    set chan [open $path w]
    puts $chan ".subckt integ1 vgp vss\nC1 vgp vss 100ff\n.ends"
    close $chan
    noise::wiring $path {vgp vgn}
} -returnCodes error -match glob -result {*no value*}

# Bad inputs
test spectrum-missing "missing sweep fails" -body {
    write_bench $scratch/missing
    file delete $scratch/missing/hold_noise.txt
    noise::measure $scratch/missing 10.24e6 0.0
} -returnCodes error -match glob -result {*hold_noise.txt: missing}

test noise-no-ground "missing virtual-ground noise fails" -body {
    write_bench $scratch/noground
    file delete $scratch/noground/vg_noise.txt
    noise::measure $scratch/noground 10.24e6 0.0
} -returnCodes error -match glob -result {*vg_noise.txt: missing}

test noise-no-top "a drain sweep without the top plates fails" -body {
    write_bench $scratch/notop
    write_sweep $scratch/notop/drain_ac.txt transfer [lmap f $frequencies {list $f 400}]
    noise::measure $scratch/notop 10.24e6 0.0
} -returnCodes error -result {no vector top}

test spectrum-garbled "garbled number fails" -body {
    write_sweep $scratch/garbled.txt gain {{20 1.5} {22 1.5x} {25 1.5}}
    spectrum::read $scratch/garbled.txt
} -returnCodes error -match glob -result {*not a number: 1.5x}

test spectrum-order "frequency that does not rise fails" -body {
    write_sweep $scratch/order.txt gain {{20 1.5} {20 1.5} {25 1.5}}
    spectrum::read $scratch/order.txt
} -returnCodes error -match glob -result {*frequency does not rise}

test spectrum-scale "a sweep over time fails" -body {
    set chan [open $scratch/time.txt w]
    puts $chan " time v(dout)\n 0 0\n 1 1\n 2 0"
    close $chan
    spectrum::read $scratch/time.txt
} -returnCodes error -match glob -result {*first column is not frequency}

test spectrum-outside "a band beyond the sweep fails" -body {
    spectrum::band {20 200 2000} {1 1 1} 20 20e3
} -returnCodes error -match glob -result {20e3 Hz is outside the sweep*}

test spectrum-no-corner "a gain that never falls fails" -body {
    spectrum::corner {1 10 100} {1 1 1}
} -returnCodes error -result {the gain never falls 3 dB below its first value}

file delete -force $scratch
cleanupTests
