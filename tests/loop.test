# ----------------------------------------------------------------------------
# loop.test    known answers and bad runs for the loop model
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts loop.tcl]
source [file join $here .. scripts sndr.tcl]

set scratch [file join [temporaryDirectory] loop_scratch]
file delete -force $scratch
file mkdir $scratch

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Model and scripts copied and patched, run in a child interpreter
proc mutated {patch parameters} {
    set root [file join $::scratch [file rootname $patch]]
    file mkdir $root
    file copy [file join $::here .. scripts] [file join $::here .. model] $root
    exec patch -p1 -s -d $root -i [file join $::here cases $patch]
    set child [interp create]
    $child eval [list source [file join $root scripts loop.tcl]]
    set result [$child eval [list loop::run [file join $root run] $parameters]]
    interp delete $child
    return $result
}

# Ideal loop at OSR 256, -6 dBFS sine
# Textbook in-band noise of NTF = (1 - z^-1)^2 with a step of 2 vfs:
# (step^2 / 12) pi^4 / (5 OSR^5) = 8.50e-12 V^2, an SQNR of 103.3 dB.
test loop-sqnr "ideal SQNR within 6 dB of the textbook figure" -body {
    set textbook [expr {(2.4 ** 2 / 12) * acos(-1) ** 4 / (5 * 256.0 ** 5)}]
    set ideal [loop::run $scratch/ideal {AMPLITUDE 0.6 CYCLES 7 CLOCKS 65536}]
    set result [sndr::measure [dict get $ideal bits] 1.2 7 128]
    puts "loop-sqnr: SQNR [format %.2f [dict get $result sndr_db]] dB,\
          textbook [format %.2f [expr {10 * log10(0.18 / $textbook)}]] dB"
    list [near [expr {10 * log10([dict get $result noise_v2] / $textbook)}] 0 6] \
         [format %.4f [expr {[dict get $result signal_v2] / 0.18}]]
} -result {1 1.0000}

# Half-scale DC input
# From reset the loop repeats every 8 clocks with v1 from -0.6 to 0.6 V and
# v2 from -0.15 to 0.3 V, mirrored for -0.6 V, so the mean is exactly 0.5.
test loop-half-scale "half-scale DC mean and peaks" -body {
    set result [loop::run $scratch/half {DC 0.6 CLOCKS 288}]
    list [near [sndr::mean [dict get $result bits] 33 288] 0.5 0.004] \
         [format %.6f [dict get $result peak_v1]] [format %.6f [dict get $result peak_v2]]
} -result {1 0.600000 0.300000}

test loop-half-scale-negative "negative half-scale DC mean and peaks" -body {
    set result [loop::run $scratch/negative {DC -0.6 CLOCKS 288}]
    list [near [sndr::mean [dict get $result bits] 33 288] -0.5 0.004] \
         [format %.6f [dict get $result peak_v1]] [format %.6f [dict get $result peak_v2]]
} -result {1 0.600000 0.300000}

# Noise sources
# White input noise of rms s raises the in-band noise by s^2 band / (fs/2),
# here s^2 / 32. One run of 245 noise bins scatters by about 10 %.
foreach name {KTC_RMS OTA_RMS} {
    test loop-noise-$name "$name of 20 mV raises the in-band noise by s^2/32" -body {
        set base {AMPLITUDE 0.6 CYCLES 7 CLOCKS 16384}
        set quiet [dict get [sndr::measure [dict get [loop::run $scratch/quiet $base] bits] 1.2 7 256] noise_v2]
        set noisy [loop::run $scratch/noisy [dict merge $base [list $name 0.02]]]
        set noise [dict get [sndr::measure [dict get $noisy bits] 1.2 7 256] noise_v2]
        near [expr {($noise - $quiet) / (0.02 ** 2 / 32)}] 1 0.25
    } -result 1
}

test loop-seed "same seed, same bits; another seed, other bits" -body {
    set first [dict get [loop::run $scratch/seed1 {KTC_RMS 0.01 CLOCKS 2048 SEED 5}] bits]
    set again [dict get [loop::run $scratch/seed2 {KTC_RMS 0.01 CLOCKS 2048 SEED 5}] bits]
    set other [dict get [loop::run $scratch/seed3 {KTC_RMS 0.01 CLOCKS 2048 SEED 6}] bits]
    list [expr {$first eq $again}] [expr {$first eq $other}]
} -result {1 0}

# Planted bugs
foreach patch {model_dac_sign.patch model_dac_double.patch} {
    test loop-[file rootname $patch] "$patch misses the half-scale mean" -body {
        set result [mutated $patch {DC 0.6 CLOCKS 288}]
        near [sndr::mean [dict get $result bits] 33 288] 0.5 0.004
    } -result 0
}

test loop-verilator "a Verilator build gives the bits of the Icarus build" -body {
    set parameters {AMPLITUDE 0.6 CLOCKS 4096 KTC_RMS 1e-3 OTA_RMS 5e-4 DITHER_RMS 0.1
        SAMPLE_HIGH1 -1e-3 SAMPLE_LOW3 2e-3 STEP_LEVEL 1e-4 SLEW 1e-3 GAIN1 2e4 OFFSET -1e-3 HYST 2e-3}
    set icarus [loop::simulate [loop::compile $scratch/icarus $parameters] $scratch/icarus 7 0.3]
    set loop::simulator verilator
    set verilator [loop::simulate [loop::compile $scratch/verilator $parameters] $scratch/verilator 7 0.3]
    set loop::simulator icarus
    list [expr {[dict get $icarus bits] eq [dict get $verilator bits]}] \
        [expr {[dict get $icarus peak_v1] == [dict get $verilator peak_v1]}]
} -result {1 1}

test loop-simulator "an unknown simulator fails" -body {
    set loop::simulator spice
    catch {loop::compile $scratch/spice {CLOCKS 8}} message
    set loop::simulator icarus
    set message
} -result {simulator spice: expected icarus or verilator}

# Bad inputs
test loop-unknown "an unknown parameter fails" -body {
    loop::run $scratch/unknown {DC 0.6 GAIN 1e4}
} -returnCodes error -result {unknown parameter GAIN}

test loop-value "a value that is not a number fails" -body {
    loop::run $scratch/value {DC 0.6V}
} -returnCodes error -result {parameter DC: not a number: 0.6V}

test loop-clocks "a fractional clock count fails" -body {
    loop::run $scratch/clocks {CLOCKS 288.5}
} -returnCodes error -result {parameter CLOCKS: not a number: 288.5}

test loop-missing "a missing bits file fails" -body {
    loop::bits $scratch/none.txt 288
} -returnCodes error -match glob -result {*none.txt: missing}

test loop-garbled "a garbled bits file fails" -body {
    loop::bits [file join $here cases loop_garbled_bits.txt] 8
} -returnCodes error -match glob -result {*loop_garbled_bits.txt:5: not a bit: 1.0}

test loop-short "a short bits file fails" -body {
    set chan [open $scratch/short.txt w]
    puts $chan "1\n-1\n1"
    close $chan
    loop::bits $scratch/short.txt 288
} -returnCodes error -match glob -result {*short.txt: 3 bits, expected 288}

test loop-compile "a model that does not compile fails" -body {
    set root [file join $scratch broken]
    file mkdir $root
    file copy [file join $here .. scripts] [file join $here .. model] $root
    set chan [open [file join $root model shavix_model.sv] a]
    puts $chan "module broken("
    close $chan
    set child [interp create]
    $child eval [list source [file join $root scripts loop.tcl]]
    catch {$child eval [list loop::run [file join $root run] {CLOCKS 8}]} message
    interp delete $child
    string match "iverilog failed:*" $message
} -result 1

test loop-no-simulator "a simulator missing from PATH fails" -body {
    set path $env(PATH)
    set child [interp create]
    $child eval [list source [file join $here .. scripts loop.tcl]]
    set env(PATH) [file join $scratch empty]
    catch {$child eval [list loop::run $scratch/nosim {CLOCKS 8}]} message
    set env(PATH) $path
    interp delete $child
    set message
} -result {iverilog: not found}

file delete -force $scratch
cleanupTests
