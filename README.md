# Shavix

Shavix is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for a microphone input, built on IHP SG13G2 with 3.3 V
sg13_hv devices and cap_cmim capacitors. It uses a chain of two delaying
integrators with weighted feedforward summation (CIFF), and the input also
feeds the summer, so the signal transfer function is unity. The audio mode
runs at 10.24 MHz with OSR 256 for a 20 kHz band, and the listening mode runs
at 2.56 MHz with OSR 320 for a 4 kHz band, with every OTA bias divided by four.

```
            +--------+  v1   +--------+  v2
 inp/inn -+-| integ1 |---+---| integ2 |---+
          | +--------+   |   +--------+   |
          |     ^ DAC    |                |
          |     |        v                v
          +-----|-----> [ summer  1 : 4 : 4 ] --> [ comparator ] --> dout
                |                                      |
                +-------------- dp/dn -----------------+
 clk, speed --> [ clkgen ] --> p1, p1b, p1e, p2, p2e, p2d, platch
```

## 1. Results

The figures below come from one run of `.ci/run` (`make test`) on a clean
clone of commit 974d573 with an empty HOME, on 2026-12-25, which took
3,387 s on eight cores and ended SIGNOFF PASS for `signoff/integ1.toml` and
SIGNOFF OPEN for `signoff/shavix.toml`; the CI run on 3d9765a, whose
changes are documents alone, wrote the same values of both configurations
byte for byte. Every figure comes from ngspice except those marked model,
which come from the loop model with its parameters from block decks of the
same run and corner (section 3). The
first integrator is simulated from its extracted layout wherever a bench
holds it (marked extracted below, with every other block from its
schematic and estimated wire loads); the rows marked schematic hold no
integ1. Each gives the worst value over the corners run (tt, slow = ss
3.0 V -20 C, slow_hot = ss 3.0 V 85 C, fast = ff 3.6 V 85 C) and both
modes unless the row says otherwise; dc_tracking and agree run at tt, slow
and fast. The small-signal and noise figures come from static
configurations and are estimates for a clocked circuit.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| dc_tt, mean error at half scale (tt) | at most 0.02 | 0 | tt, both modes | extracted integ1 | met |
| dc_tracking, mean error with mismatch | at most 0.02 | 0.0078 | 18 of 18 runs finished | extracted integ1 | met |
| power_audio | at most 5 mW | 4.40 mW | tt | extracted integ1 | met |
| power_listen | at most 1.5 mW | 1.16 mW | tt | extracted integ1 | met |
| startup | at most 32 clocks | 12 clocks | slow_hot audio | extracted integ1 | met |
| ota1_gain | at least 60 dB | 80.6 dB | slow_hot listening | extracted integ1 | met |
| ota1_pm | at least 60 deg | 64.6 deg | slow audio | extracted integ1 | met |
| ota1_cm_pm | at least 60 deg | 82.5 deg | slow_hot audio | extracted integ1 | met |
| ota2_gain | at least 60 dB | 69.8 dB | slow_hot listening | schematic | met |
| ota2_pm | at least 60 deg | 96.3 deg | fast listening | schematic | met |
| ota2_cm_pm | at least 60 deg | 75.5 deg | fast audio | schematic | met |
| noise_integ1, .noise estimate | at most 20 nV/rtHz | 14.5 nV/rtHz | slow_hot (tt 12.6, slow 11.8, fast 13.5) | extracted integ1 | met |
| referral, gain of OTA1's input to the modulator input | 0.95 to 1.05 | 1.017 | tt audio | extracted integ1 | met |
| integ1_step, v1 step of a full DAC step | -0.909 to -0.891 V | -0.8965 V | slow_hot audio | extracted integ1 alone | met |
| integ1 DRC (kit's KLayout deck) and LVS | 0 errors, match | 0, match | | layout | met |
| sndr_audio, SNDR at -6 dBFS in 20 kHz | at least 86 dB | 69.5 dB | slow_hot (slow 87.8, tt 93.9, fast 95.0) | model, extracted integ1 | unmet at slow_hot, pending |
| sndr_listen, SNDR at -6 dBFS in 4 kHz | at least 80 dB | 96.9 dB | slow_hot (tt 97.8) | model, extracted integ1 | met |
| sndr_audio_stretch (printed, gates nothing) | at least 92 dB | 69.5 dB | slow_hot (slow 87.8) | model, extracted integ1 | unmet at slow and slow_hot, pending |
| agree, model mean minus transistor mean | at most 0.02 | 0.0078 | fast audio | model, extracted integ1 | met |
| clkgen_gap | at least 2 ns | 2.35 ns | ff 3.6 V -20 C | schematic | met |
| clkgen_lead_p1, clkgen_lead_p2 | at least 1 ns | 1.40 ns | ff 3.6 V -20 C | schematic | met |
| clkgen_dead | at most 8 ns | 5.23 ns | ss 3.0 V 85 C | schematic | met |
| comparator_slack_1mv, _100uv | at least 0 ns | 8.86 ns | ss 3.0 V 85 C | schematic | met |
| comparator_sign, comparator_overlap | 0 | 0 | every corner and ss 3.0 V 85 C | schematic | met |

The same run printed these figures beside the rows. The ota1 bench read a
slew rate of 44.2 V/us at the slow corner in the audio mode (50.0 at tt).
The referral bench read a gain of 1.017 after the window correction of
design note 1.25. Every failing item is on the pending list.

The model bench read a Schreier figure of merit of 154.9 to 161.1 dB in the
audio mode outside slow_hot (136.6 dB there) and 161.8 to 164.1 dB in the
listening mode. At -6 dBFS the quantization noise in band is 2.0e-11 V^2
(audio) and 6.1e-12 V^2 (listening). The largest contributions are, in the
audio mode, the sampled error of Cs1 (1.2e-8 V^2) and settling and slew
(1.0e-9 V^2) at slow_hot, and settling and slew (8.2e-11 V^2) and the
sampled error (4.2e-11 V^2) at the slow corner; elsewhere they are kT/C
(up to 2.9e-11 V^2 at fast) and OTA1's noise (up to 9.0e-12 V^2 at fast).
Runs of the same code read the model's SNDR within about 0.5 dB of each
other while the extraction wrote its capacitors in a changing order (design
notes 1.47 and 1.48); it now writes them in one order. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), lists the figures of the same run
with their minimum, typical and maximum. The planted speed-select fault
(`tests/faults/ota1_speed_select.patch`) leaves the audio mode on a quarter
of its bias and turned sndr_audio into a miss (40.7 to 44.6 dB over the
three corners in the CI run on 6242b3e), and the clock generator fault
still fails clkgen_gap.

The block benches were also run outside CI at the crossings of the ranges
(`make crossings`, figures in `runs/`, each with the extracted integ1 of
the commit it ran on, before 974d573): ss and ff at both temperature ends
and supply ends, and ss against bcs and ff against wcs passives. Every clock generator, comparator,
ota1, ota2 and integ1_step row is met there (integ1_step at -0.8965 V at
ss, 3.0 V, 85 C, the nearest to its limit). The noise bench, run there
again with its referral at the virtual grounds
(`runs/crossing_noise_*.txt`), meets noise_integ1 there with 10.9 to
14.5 nV/rtHz. In the first pass integ1_step had no row in the crossings
configuration and so no mode, and ngspice stopped on the undefined
parameter; the rows were added and the bench run again, and both passes
are kept in `runs/`. Those crossings runs predate the model. The model
bench, whose decks include the quantizer's, was run later at the six
crossings on its own (`runs/crossing_model_*.txt`). Ten of those runs
predate the model's sampling deck and the other two its fit over the
inputs of the run, so none gives the present model's SNDR at its
crossing. The two runs made with the deck read 95.7 dB (ff, 3.6 V, -20 C,
audio) and 96.5 dB (ff, 3.0 V, 85 C, listening). The agreement bench was
not run at the crossings.

## 2. Ports

The top cell `shavix` has the ports below.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | differential input, common mode vcm, full scale 1.2 V differential peak |
| vcm | input | common-mode voltage from the bench, vdd/2 |
| refp, refn | input | DAC reference from the bench, refp - refn = 1.2 V, centred on vcm |
| ibias | input | 10 uA into a diode-connected NMOS in ota1, mirrored to ota2 |
| clk | input | 10.24 MHz (speed = 1) or 2.56 MHz (speed = 0), 0 to vdd, 50 % duty |
| speed | input | 1 audio mode, 0 listening mode |
| dout | output | bitstream, 1 is +full scale; read it on the rising edge of clk |

## 3. Design

The loop in differential volts, with vfs = refp - refn, is

    v1[n+1] = v1[n] + 0.5 (x[n] - y[n] vfs)
    v2[n+1] = v2[n] + 0.5 v1[n]
    y[n]    = sign(x[n] + 4 v1[n] + 4 v2[n])

so a DC input of +0.6 V gives a bitstream mean of 0.5. The cells are listed
in the table below.

| Cell | View | Contents |
|---|---|---|
| ota1, ota2 | xschem | PMOS-input folded cascode with its bias mirror; speed = 0 adds three reference units, which divides every current by four |
| sccmfb | xschem | switched-capacitor common-mode feedback, one 600 fF refresh bank a side, refreshed in p2 and across the outputs in p1 |
| tgate, nswitch, nswitch8 | xschem | transmission-gate switch, 4 um and 8 um NMOS switches |
| summer | xschem | capacitive feedforward summer, 100 fF units, weights 1 : 4 : 4, plates reset to vcm by NMOS on p2d |
| comparator | xschem | StrongARM latch, DAC gating from the regenerated outputs, default bit on p2d, NOR latch and dout buffer |
| clkgen | xschem | non-overlapping two-phase generator, 46 transistors; each early and main phase rise together from the request, the main phase falls a lead later, each gap is two short ramps, platch falls over about 1 ns, p2d rises a fixed delay after p2 and falls with p2e |
| integ1 | SPICE, Magic | ota1, sccmfb, switches, Cs1 = 3 pF and Ci1 = 6 pF a side; drawn, and simulated from its extraction |
| integ2 | SPICE | ota2, sccmfb, switches, Cs2 = 0.5 pF and Ci2 = 1 pF a side |
| shavix | SPICE | the modulator top |

Each phase is active high. The comparator evaluates from the fall of p1e, so
it decides while the summer's bottom plates are still driven. The summer is
reset on p2d, a fixed delay after p2, and an undecided comparator is tipped
to +1 at p2d, so the DAC and dout always carry the same bit.

### The model

The long spectra come from a real-number SystemVerilog model of the loop,
`model/shavix_model.sv`, one update a clock in differential volts:

    v1[n+1] = v1[n] (1 - b1/A1(v1)) + T(d[n], y[n])
    d[n]    = b1 (x[n] + e(x[n], y[n-1]) + noise - y[n] vfs)
    T(d, y) = c0 + cy y + d (settle + bend d - slew d^2)
    v2[n+1] = v2[n] (1 - b2/A2(v2)) + b2 v1[n]
    y[n]    = sign(x[n] + w1 v1[n] + w2 v2[n] - offset + y[n-1] hyst/2)

where e is the error of the voltage that Cs1 holds at the end of p1, a
cubic in x for each previous DAC level fitted over the inputs of the run
(+-0.6 V at -6 dBFS, and each level's own in the datasheet sweep, never
fewer than seven inputs), and A1 and A2 are the OTA gains
with their fall over the swing. It runs in Icarus Verilog for its tests
and, for the model bench and the datasheet sweep, from a Verilator build
that gives the same bits (`scripts/loop.tcl`). Its parameters come from
block simulations at the corner of each run, and the model bench
(`scripts/model.tcl`) takes them as listed below before it runs the model.

| Parameter | Source |
|---|---|
| b1, b2, summer weights | capacitor ratios read from the netlist in force, integ1 extracted |
| each OTA's DC gain and its fall over the output swing | `benches/model_gain.sp`, AC gain at thirteen output levels |
| sampled error e of Cs1 after each DAC level | `benches/model_sampling.sp`, 13 inputs from -vfs to +vfs after each level, a cubic in x for each level over the inputs of the run |
| transfer T of p2 (offset, DAC level term, settling, bend and slew) | `benches/model_step.sp`, a clock that takes v1 to 0, then 24 steps of both signs from 0 and from both ends of the swing, fitted against the step of the charge that Cs1 sampled |
| OTA noise | the noise bench's in-band average at the virtual grounds, with its white density folded from the p2 noise bandwidth at the Cs1 top plates |
| kT/C | 4kT/Cs1 at the corner's temperature, Cs1 scaled by a unit capacitor simulated at the corner |
| comparator offset and hysteresis | `benches/quantizer.sp`, a staircase at the summer's input through the real summer, comparator and clock generator |
| supply power, for the figure of merit | `benches/model_power.sp`, 24 clocks of the whole modulator at the -6 dBFS level (vfs/2) |

Both integ1 decks run `benches/integ1_loop.inc`, in which integ1 is
clocked by the real clock generator and loaded by integ2 and a summer as in
the loop, and its DAC switches are driven by the real comparator. The
comparator decides on a bench control through a second summer, so the
bench chooses each clock's DAC level and the comparator keeps its timing.
The bench finds the plates of Cs1 by connectivity in the netlist in force
and reads every figure at the fall of p1e.

The model then runs 65,536 clocks with a -6 dBFS coherent sine at 7 cycles
(1.09 kHz in the audio mode, 273 Hz in the listening mode), and
`scripts/sndr.tcl` measures the SNDR in band through a 4-term
Blackman-Harris window. The in-band noise of a single-bit loop moves by 1
to 2 dB with its start, so the SNDR is the power mean of eight runs with
seeds 1 to 8 and start phases spread over half a period, printed with the
lowest run and the spread. The bench prints the in-band power of each
contribution apart. The two noise terms are their variance over the band,
and quantization is the loop with its capacitor ratios alone. Each other
term is the mean difference, run for run with the same seeds and phases,
between the loop with that effect and a base with a dither of 0.3 V rms at
the comparator input, printed with the standard error of that mean. A term
within its error of zero shows no measurable effect, and can read slightly
below zero (design note 1.56).

### Agreement with the transistors

The agreement bench (`scripts/agree.tcl`) runs the dc deck and the model
with every loop parameter of the model bench but the noise, and prints
the difference of the two bitstream means over clocks 33 to 288. Because a
half-scale mean is 0.5 for almost any coefficients, it also replays the
model one clock at a time. At each clock n the model starts from the
transistors' v1 and v2 read at the fall of p1e, takes the bit that the
transistors decided there, and its v1 and v2 after the clock are held to
the transistors' at clock n + 1. The row `agree_step` holds the rms of the
v1 residual about its mean over clocks 33 to 287. The mean is a constant
charge each clock, an offset outside the band, and v2's residual reaches
the input through a first-order difference, so both are only printed.

The limit of `agree_step` is the residual that would move sndr_audio by
1 dB at its limit. At 86 dB the in-band noise beside a -6 dBFS sine
(0.18 V^2) is 4.52e-10 V^2, and 1 dB less SNDR is 1.17e-10 V^2 more. A
residual r in the v1 update acts as an input error r/b1. Spread white to
half the clock rate, it puts (r/b1)^2/OSR in the band, so r = b1
sqrt(1.17e-10 OSR) = 0.5 sqrt(1.17e-10 x 256) = 87 uV rms. The listening
mode's 80 dB row and OSR of 320 would allow 193 uV, and the row holds both
modes to 87 uV.

## 4. Layout of the first integrator

integ1 is drawn by three Magic scripts from the kit's device generators and
explicit paint: `layout/ota1.tcl` and `layout/integ1_network.tcl` each draw a
cell, and `layout/integ1.tcl` places the network above the OTA on a common
differential axis and joins them across a routing channel. `make layout`
builds the GDS and the project's own extraction into `build/layout`, and
`make layout-png` renders the picture below with KLayout
(`scripts/render_layout.py`; the PNG is generated and committed).

![integ1 layout](doc/integ1_layout.png)

The layout has the properties below, read from the build of the commit
named in section 1.

| Property | Value |
|---|---|
| size | 340.0 x 483.8 um (0.164 mm^2) |
| capacitor array | 8 x 8 units of 18.2 um: Cs1 in the centre rows, Ci1 around it, a ring of 28 dummies on vss, P side left |
| input pair | one row of 256 fingers of 25 um in ABBA groups, a shorted dummy at each end, in its own well on the tail |
| folding sources, cascodes | interdigitated pairs |
| extracted devices | 55 transistors (435 fingers merged), 68 MIM units, 436 wiring capacitors |
| wiring on each virtual ground | 0.46 pF, 0.21 pF of it to the pair's well |

The benches simulate `build/layout/integ1.spice`, written by
`layout/extract.tcl`. It flattens integ1 before extraction, extracts
capacitance only, and merges the parallel fingers of each device into one
device with a multiplier, because each finger would otherwise be evaluated
on its own in every transient. signoff checks that this netlist matches the
schematic. `signoff/integ1.toml` holds the drawn integrator to zero DRC
errors in the kit's KLayout deck, an LVS match, and one row on integ1 alone
(`integ1_step`), and plants one layout fault, a missing TopVia1 on vgp,
which LVS catches.

## 5. Tools and set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, Magic, ngspice 45
with the kit's OSDI models, tclsh with tcllib, GNU make, Icarus Verilog
(iverilog and vvp) and Verilator for the loop model, `patch` for the
model's planted test bugs, gnuplot (Debian's gnuplot-nox) for the datasheet
plots, and `signoff`, the sign-off command installed on the machine.
`signoff` runs every bench at the corners of the specification and judges
each figure. Only a run whose last line is SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the list in
`signoff/pending`, which CI prints.

Three commands cover normal use:

    make layout  # integ1's GDS and extracted netlist in build/layout
    make dc      # main job: the modulator at tt with a half-scale DC input, in each mode (builds the layout first)
    make test    # netlists, layout, model lint, measurement tests, signoff run on every configuration, pending list

`make test` ends with the pending list and then repeats signoff's FAIL,
ERROR, fail and verdict lines, so that the tail of a log names what failed.

`make crossings` runs the block benches and the model bench at the six
crossing corners of `signoff/crossings/crossings.toml` and writes their
output to `runs/` (`CROSSING_BENCHES` and `CROSSING_OUT` choose the
benches and the name of the files).
`make slow-hot` runs the 288-clock dc bench with its three mismatch
samples and the agreement bench at slow_hot, outside CI, into `runs/`.
`make datasheet` runs the model bench at tt in each mode, sweeps the
model's input level with the parameters of those runs into `runs/`, and
draws the datasheet's plots in `doc/` with `scripts/datasheet.gp`.
`make characteristics RUN="..."` writes the datasheet's table of
electrical characteristics, `doc/characteristics.rst`, from the values of
the last `signoff run` in `build/`. CI runs `.ci/run`, which installs
make, g++ (for the Verilator build of the model), tcl, tcllib, iverilog,
verilator and patch and calls `make test`.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The ota1, noise and referral benches are commands that flatten integ1 and
cut OTA1's gates (`scripts/cutgates.tcl`), so they run on the schematic and
on an extracted integ1 alike. Each figure line of the ota1 bench names the one it read.
integ1 and its leaves (ota1, sccmfb, tgate, nswitch, nswitch8) hold no ideal
capacitors, because the kit's LVS refuses them. The wire estimates of the
shared leaves are held by integ2, the summer and the comparator bench.

The whole-modulator benches (dc, startup, referral, the model's power deck)
share `benches/modulator.inc` and `benches/modulator.ctl`, and the model's
sampling and step decks run `benches/integ1_loop.inc`. Both take their
solver from `benches/transient.inc`: trapezoidal integration at reltol =
1e-3 and trtol = 2 with KLU and a 3.90625 ns step limit in both modes.
ngspice's default trtol, and trtol = 2 with a 7.8125 ns limit, let runs
stop with "timestep too small" after a failed Newton iteration (design
notes 1.27 and 1.64).

## 6. Bench CPU times

Each figure below is the wall time of one single-threaded run in the CI
run on 3d9765a (`.ci/run` on a clean clone with an empty HOME, 3,369 s,
with the values of the run on 974d573 in section 1 byte for byte), with
eight runs sharing the eight cores that the machine reports. The logs hold
no CPU times, so these wall times bound them from above. Each is read from
the times of the files in the run's folder, from its deck or command to its
last output. The runs add up to about 325 minutes.

| Bench | Runs | Minutes a run |
|---|---|---|
| dc, 288 clocks (tt, slow, fast, both modes, mismatch) | 20 | 6.6 to 8.7 |
| agree, the dc deck with the gain and quantizer decks and the model | 6 | 10.2 to 12.3 |
| referral, two 288-clock transients side by side | 1 | 14.0 |
| model, block decks, sampling and step decks, 24-clock power run and six model runs | 8 | 7.0 to 7.8 |
| startup, 64 clocks | 8 | 1.4 to 1.8 |
| ota1 | 8 | 0.7 to 0.9 |
| ota2 | 8 | 0.3 to 0.5 |
| noise | 4 | 0.6 to 0.9 |
| comparator | 5 | 0.2 |
| clkgen | 2 | 0.1 |
| faults (rebuild, then their row at every corner) | 2 | 3.4 in all, wall time |
| integ1 configuration (DRC, LVS, integ1_step at four corners, layout fault) | 1 | 1.2 |

A 288-clock run costs 6.6 to 8.7 minutes here, against the 4 CPU minutes
planned in the Shavix architecture, section 4. CI took 56 minutes on eight
cores, over the 30-minute aim, and its runs would take about 165 minutes on
two cores, over the 120 allowed. Both are listed in `signoff/pending`
(transient_cost and ci_time), with the analysis in design notes 1.64 and
1.65.

## 7. Open items

Every figure not yet met, and every part of the specification not built yet,
is listed in `signoff/pending` with its reason. The design review of the
architecture is kept in `doc/design_review.rst` and the design failures met
on the way in `doc/design_notes.rst`.
