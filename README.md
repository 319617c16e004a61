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
 clk, speed --> [ clkgen ] --> p1, p1e, p2, p2e, p2d, platch (and complements)
```

## 1. Results

The figures below come from one run of `make test` (CI) on commit efd3d96,
on 2026-12-22. Every figure is from a schematic simulation in ngspice, with
estimated wire loads; no layout is extracted yet. Each gives the worst value
over the corners run (tt, slow = ss 3.0 V -20 C, fast = ff 3.6 V 85 C) and
both modes unless the row says otherwise. The small-signal figures come from
a static hold-phase configuration and are estimates for a clocked circuit.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| dc_tt, mean error at half scale (tt) | at most 0.02 | 0.0078 | tt audio (listening 0.0000) | met |
| dc_tracking, mean error with mismatch | at most 0.02 | 0.0078 in 15 of 18 runs | 3 runs stop early | unmet, pending |
| power_audio | at most 5 mW | 4.31 mW | tt | met |
| power_listen | at most 1.5 mW | 1.14 mW | tt | met |
| startup | at most 32 clocks | 5 clocks | tt, slow and fast audio | met |
| ota1_gain | at least 60 dB | 78.4 dB | fast listening | met |
| ota1_pm | at least 60 deg | 75.8 deg | slow audio | met |
| ota1_cm_pm | at least 60 deg | 85.6 deg | slow audio | met |
| ota2_gain | at least 60 dB | 70.8 dB | slow listening | met |
| ota2_pm | at least 60 deg | 90.3 deg | fast listening | met |
| ota2_cm_pm | at least 60 deg | 78.8 deg | fast audio | met |
| noise_integ1, .noise estimate | at most 20 nV/rtHz | 98.5 nV/rtHz | fast (tt 86.4) | unmet, pending |
| sndr_audio, sndr_listen, agree (model) | 86 dB, 80 dB, 0.02 | not built | | pending |
| clkgen_gap | at least 2 ns | 2.84 ns | ff 3.6 V -20 C | met |
| clkgen_lead_p1, clkgen_lead_p2 | at least 1 ns | 2.11 ns | ff 3.6 V -20 C | met |
| clkgen_dead | at most 8 ns | 6.20 ns | ss 3.0 V 85 C | met |
| comparator_slack_1mv, _100uv | at least 0 ns | 20.1 ns | ss 3.0 V 85 C | met |
| comparator_sign, comparator_overlap | 0 | 0 | every corner and ss 3.0 V 85 C | met |

The same run printed these figures beside the rows: ota1 input-pair gate
capacitance Cp of 1.70 pF in the audio mode, ota1 slew rate of 40.3 V/us at
the slow corner in the audio mode (47.0 at tt), and a start-up kick of the
output common mode within each phase of up to 190 mV at the slow corner.
The start-up count reads the common mode at each clock edge.

That run ended SIGNOFF FAIL, because dc_tracking, whose three early stops
gave no value, was not yet on the pending list. It has been listed since,
with the rows above that are unmet or not built; the run was not repeated.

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
| sccmfb | xschem | switched-capacitor common-mode feedback, two refresh banks alternating on p1 and p2 |
| tgate, nswitch | xschem | unit transmission-gate and NMOS switches, repeated in parallel for larger switches |
| summer | xschem | capacitive feedforward summer, 100 fF units, weights 1 : 4 : 4, reset on p2d |
| comparator | xschem | StrongARM latch, DAC gating from the regenerated outputs, default bit on p2d, NOR latch and dout buffer |
| clkgen | xschem | non-overlapping two-phase generator with early phases, delayed p2d and switch drivers |
| integ1 | SPICE | ota1, sccmfb, switches, Cs1 = 3 pF and Ci1 = 6 pF a side |
| integ2 | SPICE | ota2, sccmfb, switches, Cs2 = 0.5 pF and Ci2 = 1 pF a side |
| shavix | SPICE | the modulator top |

Each phase is active high. The comparator evaluates from the fall of p1e, so
it decides while the summer's bottom plates are still driven. The summer is
reset on p2d, a fixed delay after p2, and an undecided comparator is tipped
to +1 at p2d, so the DAC and dout always carry the same bit.

## 4. Tools and set-up

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice 45
with the kit's OSDI models, tclsh with tcllib, GNU make, and `signoff`, the
sign-off command installed on the machine. `signoff` runs every bench at the
corners of the specification and judges each figure. Only a run whose last
line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every
failure on the list in `signoff/pending`, which CI prints.

Two commands cover normal use:

    make dc      # main job: the modulator at tt with a half-scale DC input, both modes
    make test    # netlists, measurement tests, signoff run on every configuration, pending list

`make crossings` runs the block benches at ss, 3.0 V, 85 C and at ff, 3.6 V,
-20 C and writes their figures to `runs/`. CI runs `.ci/run`, which installs
make, tcl and tcllib and calls `make test`.

## 5. Bench CPU times

Each figure below is the wall time of one single-threaded ngspice run in
the CI run above, with eight runs sharing eight cores, so it is close to the
run's CPU time. The CI run took 4,399 s in all.

| Bench | Runs | Minutes a run |
|---|---|---|
| dc, tt (audio and listening) | 8 | 19 to 20 |
| dc, fast | 6 | 19 to 20 |
| dc, slow | 6 | 41 to 44 |
| startup (64 clocks) | 6 | 4 to 5 |
| ota1 | 6 | 1.0 to 1.3 |
| ota2 | 6 | 0.4 |
| noise | 3 | 0.2 to 0.3 |
| comparator | 4 | 0.3 |
| clkgen | 2 | 0.2 |

A 288-clock run takes three to seven times the 6 CPU minutes planned in the
Shavix architecture, section 4, because the transient needs reltol = 1e-3
with trtol = 2 to finish (see the design notes). The whole of CI therefore
needs about 520 CPU minutes and does not fit 120 minutes on two cores. This
is listed in `signoff/pending`.

## 6. Open items

Every figure not yet met, and every part of the specification not built yet,
is listed in `signoff/pending` with its reason. The design review of the
architecture is kept in `doc/design_review.rst` and the design failures met on the way in
`doc/design_notes.rst`.
