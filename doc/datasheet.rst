.. ---------------------------------------------------------------------------
.. datasheet.rst    Shavix modulator datasheet
.. ---------------------------------------------------------------------------

=======================================================
Shavix second-order delta-sigma modulator, IHP SG13G2
=======================================================

1. Description
==============

Shavix is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator for a microphone input. It is built from 3.3 V
sg13_hv devices and cap_cmim capacitors on IHP SG13G2. Two delaying
integrators feed a capacitive summer with weights 1 : 4 : 4 (CIFF), and the
input also feeds the summer, so the signal transfer function is unity and
the integrators carry mostly shaped quantization noise. A StrongARM
comparator decides once a clock, and its decision drives the first
integrator's DAC and the bitstream output dout.

::

                +--------+  v1   +--------+  v2
     inp/inn -+-| integ1 |---+---| integ2 |---+
              | +--------+   |   +--------+   |
              |     ^ DAC    |                |
              |     |        v                v
              +-----|-----> [ summer  1 : 4 : 4 ] --> [ comparator ] --> dout
                    |                                      |
                    +-------------- dp/dn -----------------+
     clk, speed --> [ clkgen ] --> p1, p1b, p1e, p2, p2e, p2d, platch

The speed pin selects the mode. The audio mode runs at 10.24 MHz with OSR
256 for a 20 kHz band. The listening mode runs at 2.56 MHz with OSR 320 for
a 4 kHz band, with every OTA bias divided by four. In differential volts,
with vfs = refp - refn, the loop is

::

    v1[n+1] = v1[n] + 0.5 (x[n] - y[n] vfs)
    v2[n+1] = v2[n] + 0.5 v1[n]
    y[n]    = sign(x[n] + 4 v1[n] + 4 v2[n])

so NTF = (1 - z^-1)^2, and a DC input of +0.6 V gives a bitstream mean of
0.5 on a +-1 scale. The first integrator (OTA1, Cs1 = 3 pF and Ci1 = 6 pF
a side, common-mode feedback and switches) is drawn and extracted. No trim
is used.

2. Pins
=======

The top cell ``shavix`` has the pins listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - inp, inn
     - input
     - Differential input, common mode vcm, full scale 1.2 V differential
       peak
   * - vcm
     - input
     - Common-mode voltage, vdd/2
   * - refp, refn
     - input
     - DAC reference, refp - refn = 1.2 V, centred on vcm
   * - ibias
     - input
     - 10 uA into a diode-connected NMOS in OTA1, mirrored to OTA2
   * - clk
     - input
     - 10.24 MHz (speed = 1) or 2.56 MHz (speed = 0), 0 to vdd, 50 % duty
   * - speed
     - input
     - 1 selects the audio mode, 0 the listening mode
   * - dout
     - output
     - Bitstream, 1 is +full scale, valid from the end of p1 to the next
       decision; read it on the rising edge of clk

3. Operating conditions
=======================

The figures of this datasheet hold over the conditions below, except that
the audio-mode SNDR fails at ss, 3.0 V, 85 C (section 8). The three corners
of the specification are tt (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C, wcs
passives) and fast (ff, 3.6 V, 85 C, bcs passives), and the sign-off adds
slow_hot (ss, 3.0 V, 85 C, wcs passives) for the rows that bind on speed.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Common mode vcm
     -
     - vdd/2
     -
     - V
   * - Reference refp - refn
     -
     - 1.2
     -
     - V
   * - Bias current into ibias
     -
     - 10
     -
     - uA
   * - Clock, audio mode
     -
     - 10.24
     -
     - MHz
   * - Clock, listening mode
     -
     - 2.56
     -
     - MHz
   * - Input source impedance, each side
     -
     - 200
     -
     - ohm
   * - Source impedance of refp and of refn, not decoupled
     -
     - 20
     -
     - ohm
   * - Source impedance of vcm
     -
     - 20
     -
     - ohm
   * - Load on dout
     -
     - 100
     -
     - fF

The SNDR figures hold with these reference and vcm sources, and a decoupled
reference is not characterized.

4. Electrical characteristics
=============================

Every figure below comes from ngspice or from the real-number model, as its
source column says. Extracted means that the bench simulated the first
integrator from its extracted layout, with every other block from its
schematic and estimated wire loads. Schematic means that the bench holds no
first integrator. Model figures come from the SystemVerilog model of the
loop, run over 65,536 clocks with parameters taken from block simulations
at the same corner. ngspice has no periodic noise analysis, so the noise
figures are .noise estimates of the circuit frozen in one phase, and the
model takes its OTA noise from them and its kT/C noise from Cs1 at the
corner.

.. include:: characteristics.rst

The model bench printed the figures below in the CI run on 974d573, one
value for each corner in the order tt, slow, slow_hot and fast. Each
contribution is its in-band power at -6 dBFS. The kT/C and OTA terms are
the variances of the model's noise sources over the band. The sampled-error
and settling terms are differences between two runs of the model and carry
a spread of about 1e-11 V^2, so values below that are not significant and
may read negative. The sampled error is fitted over the inputs of the
-6 dBFS sine, +-0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Figure (model)
     - Audio mode
     - Listening mode
   * - Schreier figure of merit, dB
     - 160.4, 154.9, 136.6, 161.1
     - 163.2, 164.1, 162.9, 161.8
   * - Quantization, V^2
     - 2.0e-11 at every corner
     - 6.1e-12 at every corner
   * - kT/C of Cs1, V^2
     - 2.2e-11, 1.7e-11, 2.3e-11, 2.9e-11
     - 1.7e-11, 1.3e-11, 1.9e-11, 2.3e-11
   * - OTA1 noise, V^2
     - 6.7e-12, 5.4e-12, 7.8e-12, 8.2e-12
     - 7.0e-12, 5.5e-12, 8.6e-12, 9.0e-12
   * - Sampled error of Cs1, V^2
     - 3.8e-12, 4.2e-11, 1.2e-8, 6.6e-13
     - -1.7e-12, 2.1e-12, 1.3e-11, -9.9e-13
   * - Settling and slew, V^2
     - 1.8e-11, 8.2e-11, 1.0e-9, 3.9e-12
     - -6.2e-13, 2.4e-12, 7.2e-13, -3.6e-14
   * - Total noise and distortion, V^2
     - 7.4e-11, 3.0e-10, 2.0e-8, 5.7e-11
     - 3.0e-11, 2.7e-11, 3.7e-11, 3.7e-11
   * - Peak v1 and v2 (differential), V
     - 1.09 and 0.96, 1.09 and 0.95, 1.02 and 0.88, 1.08 and 0.97
     - 1.09 and 0.96, 1.11 and 0.95, 1.09 and 0.95, 1.11 and 0.96
   * - Cs1 at the corner, pF
     - 3.00, 3.30, 3.30, 2.70
     - 3.00, 3.30, 3.30, 2.70
   * - Comparator offset and hysteresis at the summer input, mV
     - 0.0 and 0.0 at every corner
     - 0.0 and 0.0 at every corner

The staircase that measures the comparator's offset and hysteresis has a
resolution of 0.1 mV, and read both as zero at every corner.
The figure of merit is SNDR + 10 log10(band / power), with the supply power
of a 24-clock run at the same corner.

5. Timing
=========

Every clock period has two non-overlapping phases, each active high. The
early phases p1e and p2e open the top-plate switches first, so that the
capacitors are sampled at their bottom plates. The phase of each block is
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 20

   * - Phase
     - integ1
     - integ2
     - Summer
     - Comparator
   * - p1
     - Cs1 samples x
     - Cs2 samples v1
     - Samples x, v1 and v2
     - Reset
   * - End of p1
     - Cs1 top plate opens (p1e)
     - Cs2 top plate opens (p1e)
     - Sum held
     - platch rises, decides
   * - p2
     - Cs1 to refp or refn by y, charge into Ci1
     - Charge into Ci2
     - Reset on p2d
     - Decision held, DAC lines driven

The comparator's outputs rest low until a decision, so neither DAC switch
closes on a stale bit. If no decision has arrived at p2d, a fixed delay
after p2 rises, a default bit goes to both the DAC and dout.

6. Typical performance curves
=============================

The curves below come from a run of ``make datasheet`` on commit fe6c453,
which runs the model bench at tt in each mode and sweeps the model's input
level in 5 dB steps with the parameters of those runs. The sweep figures
are recorded in ``runs/sndr_sweep_audio.txt`` and
``runs/sndr_sweep_listening.txt``. The peak SNDR of the sweep is 95.4 dB
in the audio mode and 97.5 dB in the listening mode, both at -5 dBFS, and
both loops overload between -5 and 0 dBFS, where the SNDR falls to 55 dB.
One seed is used at each level, so the curves are not exactly straight.

.. figure:: spectrum_audio.png

   Output spectrum at -6 dBFS, audio mode (model, tt).

.. figure:: spectrum_listen.png

   Output spectrum at -6 dBFS, listening mode (model, tt).

.. figure:: sndr_sweep.png

   SNDR against input level in both modes (model, tt).

7. Layout
=========

The first integrator is drawn in Magic from the kit's device generators.
It measures 340.0 x 483.8 um (0.164 mm^2). The capacitor array is 8 x 8
units of 18.2 um, with Cs1 in the centre rows, Ci1 around it and a ring of
28 dummies on vss. The input pair is one row of 256 fingers in ABBA groups
with a dummy at each end.

.. figure:: integ1_layout.png

   First integrator, layout.

8. Limitations
==============

The items below are open. Each unmet figure among them is listed in
``signoff/pending``.

- The audio-mode SNDR fails at ss, 3.0 V, 85 C (slow_hot), where the model
  reads 69.5 dB against 86 dB (model, extracted integ1, CI run on
  974d573). Cs1 samples x through the 200 ohm source, the input
  transmission gate and the 4 um top-plate switch, which do not settle in
  the window that the clock generator leaves. A full-scale x after the
  opposite DAC level is sampled with an error of 65.2 mV, and a full DAC
  step settles to 99.6 %.
- No bench reaches the comparator's default bit at p2d.
- A 288-clock transient of the whole modulator takes 6.6 to 8.7 minutes
  (CI run on 3d9765a), more than the 4 CPU minutes planned, so CI runs
  longer than its aim.
- The mismatch runs draw three samples at each corner, and the model rows
  are judged at the nominal corners only. The comparator's offset under
  mismatch lies outside the staircase of the quantizer bench, which is
  made for nominal runs.
