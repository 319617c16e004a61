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

RESULTS_TABLE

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
| dout | output | bitstream, 1 is +full scale, valid from the decision to the next decision |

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

CPU_TABLE

## 6. Open items

Every figure not yet met, and every part of the specification not built yet,
is listed in `signoff/pending` with its reason. The design review of the plan
is kept in `doc/design_review.rst` and the design failures met on the way in
`doc/design_notes.rst`.
