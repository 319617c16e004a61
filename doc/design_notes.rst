.. ---------------------------------------------------------------------------
.. design_notes.rst    design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

===================
Shavix design notes
===================

1. Failures and fixes
=====================

Each note below records a failure met during design, its cause and the fix.
The figures are from schematic simulations in ngspice.

1.1 Comparator kickback through the floating summer
---------------------------------------------------

With the comparator clocked after p1 had fallen, a +1 mV clock was decided as
-1. Once p1 opens, every plate of the summer floats, so each comparator input
sees about 30 fF instead of 930 fF, and the StrongARM's kickback turned
+1.1 mV into -15 mV. platch now rises as p1e falls, while the summer's bottom
plates are still driven. The integrators have sampled by then, so their
charge is unaffected.

1.2 Default-bit device offset
-----------------------------

The weak device that tips an undecided latch to +1 on p2d loaded one latch
node only. The load imbalance gave a systematic offset and a wrong decision
at 1.1 mV. A matching dummy with its gate at vss now loads the other node.

1.3 Clock generator margins at ff, 3.6 V, -20 C
-----------------------------------------------

The first cut gave a 1.01 ns early-off lead and a 2.16 ns non-overlap gap at
the fast crossing, too close to the 1 ns and 2 ns limits. The lead and gap
capacitors were raised from 100 fF to 150 fF and from 200 fF to 300 fF,
which gives 1.36 ns and 2.90 ns there and 4.5 ns dead time at ss, 3.0 V,
85 C.

1.4 Whole-modulator transient too slow and not robust
-----------------------------------------------------

With gear integration at reltol = 1e-4, the sign-off default, the dc bench
took about 30 CPU minutes for 288 clocks at the typical corner, five times
the CPU budget in Shavix architecture, section 4. At reltol = 1e-3 it takes less than half that, but gear
with the default trtol, trapezoidal integration, KLU, rshunt, a larger
iteration limit, a bypass capacitor on the bench supply and pin capacitance
on every bench input all stopped with "timestep too small", at a clock edge
or during the supply ramp, somewhere between the ramp and clock 250. With
the phases from ideal bench sources in place of clkgen the same deck ran,
so the generator's slow internal edges and their loads are involved, but no
single device was found. trtol = 3.5 at reltol = 1e-3 finished 288 audio
clocks at tt in 735,000 Newton iterations, with the same bitstream mean as
reltol = 5e-4, but stopped at clock 247 in the listening mode. trtol = 2
finished the listening mode in 900,000 iterations (19 CPU minutes, mean
0.5000, 1.14 mW). The whole-modulator benches use reltol = 1e-3 with
trtol = 2, which is two to three times that budget.

1.5 Figures printed after a failed transient
--------------------------------------------

A transient that stopped with "timestep too small" went on to its measures,
and the power measure over an empty window printed 0 mW. The whole-modulator
benches now check that the transient reached its stop time and quit with an
error otherwise, so no figure is printed.

1.6 Measure results read as figures
-----------------------------------

ngspice prints every ``meas`` result as ``name = value``, which the sign-off
reads as a figure. The block benches send their measures to /dev/null and
print only the figures they mean, after checking each measure.

1.7 Netlists built for the wrong kit
------------------------------------

The shell's PDK variable named another kit, the Makefile took it, and xschem
found no IHP symbols. The Makefile now sets the kit itself.

1.8 Poly resistor model stops the modulator transient
-----------------------------------------------------

At reltol = 1e-3 the whole-modulator transient stopped with "timestep too
small" at the first clock edges, first reported at the bench supply node and
then at the bias input. The same deck ran with ideal resistors in place of
the five rppd resistors of the clock generator's delay stages, so the poly
resistor model was the cause. The delay stages are now weak inverters (0.5 um
NMOS, 1.2 um PMOS, 0.7 um and 1 um long) driving the MIM capacitors directly.
Their delays track the process more than the RC did, and the sizes were set
for a 2.84 ns gap at ff, 3.6 V, -20 C and a 6.2 ns dead time at ss, 3.0 V,
85 C. The p2d delay is then 4.9 ns at ss, 3.0 V, 85 C.

1.9 p2d delay read a period early
---------------------------------

With the longer gap at ss, 3.0 V, 85 C, the p2 edge fell just before the
clkgen bench's measuring window, and the p2d delay read -92.8 ns. The bench
now times p2d from the p2 edge that precedes it.

1.10 CMFB stand-in with the wrong sign
--------------------------------------

In the first ota1 bench the averaged stand-in of the refresh bank drove the
control node the wrong way, and the outputs sat at 0.23 V. The controlling
nodes of the stand-in were swapped.

1.11 OTA gain capped by the refresh stand-in
--------------------------------------------

The first stand-in loaded each output with the averaged refresh resistance,
325 kOhm a side, which capped the differential gain at 59.5 dB. A settled
switched-capacitor integrator does not lose its charge to the refresh banks,
so the stand-in now acts on the common mode only. With 1 um NMOS cascodes
and 4 um bottom devices the gain is 78 to 82 dB.

1.12 ota2 clocked common mode off its operating point
-----------------------------------------------------

The clocked common mode of ota2 sat 17 to 26 mV from its .op value, because
the refresh switches injected charge into a soft cmref node every phase.
Switch pairs of equal 0.6 um width, 300 fF refresh capacitors and 2 pF on
ota2's cmref bring the difference under 5 mV.

1.13 First-integrator noise far above its limit
-----------------------------------------------

The first ota1 read 126 nV/rtHz against the specification's 20 nV/rtHz, with
short current sources dominating. Lengthening the bottom NMOS from 2 to 4 um
and the top PMOS and tail from 1 to 2 um brought it to 86 nV/rtHz at tt. The
remaining noise is the 1/f noise of the HV devices: the input pair gives
66 nV/rtHz, the bottom NMOS 47, the top PMOS 45, the CMFB NMOS 25 and the
switches 22 at the fast corner. Even a pair sized for the 1/f optimum (Cp
near Cs1 + Ci1) lands near 45 nV/rtHz, so the row stays unmet until the first
OTA is chopped, which the specification names as later work.

1.14 Kickback through the real summer at 100 uV
-----------------------------------------------

With platch on the fall of p1e and the real summer driving the comparator,
a +100 uV clock was still decided as -1, because the summer's top plates
ring by about 0.3 mV during the kickback. The comparator alone resolves
under 20 uV. A 0.3 mV error at the quantizer is suppressed by the loop gain
like a comparator offset, so it was left as it is, and the comparator bench
drives its inputs through a 930 fF stand-in of the summer (with a bench-only
1 GOhm DC path) to show the 100 uV decision and the DAC gating.

1.15 Start-up read on the in-phase kick
---------------------------------------

The first start-up bench read the output common modes at every time point,
so the kick at the start of each phase, 127 to 142 mV at tt, kept the count
at the end of the record (62 and 64 clocks). The common mode is now read at
each clock edge, where a phase ends and the next stage has sampled, and the
kick over the last 16 clocks is printed beside the count. Start-up then
reads 5 clocks in the audio mode and 3 in the listening mode at tt.

1.16 Mismatch runs that stop early
----------------------------------

In the CI run of the dc bench, 3 of the 18 mismatch runs (tt listening
sample 1, fast audio samples 2 and 3) stopped with "timestep too small"
before clock 288, at 13.3, 18.5 and 24.4 us, even at trtol = 2. The nominal
runs and the other 15 samples finished with mean errors of 0 to 0.0078. The
cause is the same as in note 1.4. Notes 1.27 to 1.29 trace it and record
the changes made.

1.17 Refresh bank switched across the outputs in p2
---------------------------------------------------

The common-mode feedback was cut to one refresh bank of 600 fF a side, first
refreshed in p1 and placed across the outputs and cmctl in p2. The clocked
common mode then sat 9 and 17 mV (ota1) and 20 and 28 mV (ota2) above its
.op value at tt, in the audio and listening modes. At the end of p2 the
cmctl switch leaves its channel charge on cmctl, which holds only the sense
capacitors and the OTA gates through the hold phase. The bank is now
refreshed in p2 and placed across in p1, so the hold phase is corrected with
the bank in place, and ota2's clocked common mode is 1.7 to 3.8 mV below its
.op value over the corners and modes.

1.18 ota1 common mode read inside the p1e kick
----------------------------------------------

With the single bank, the ota1 bench withholds its figures at every corner
and mode, because its clocked common mode reads 5.1 to 7.3 mV below the .op
value. The bench reads it at the end of p1, 0 to 1 ns after p1e falls. As p1e
falls, integ2's top-plate switches push their channel charge through Cs2
into v1, and the common mode of v1 dips by 5.8 to 8.4 mV for a few ns. With
those two switches made ideal in a copy of the bench, the reading was
-0.7 mV at tt. Read 3 ns earlier in a copy of the bench, the common mode is
within 0.5 to 1.4 mV of the .op value at every corner and mode. The network
with two banks read there gave up to 7.0 mV (fast, listening), which the
kick had offset. The bench now reads the common mode 2 ns before p1e falls.
1.19 Cut-source gain without Cp
-------------------------------

The integration-phase noise bench was planned with a sanity check that the
low-frequency gain from the cut source to v1 lies within 5 % of
(Cs1 + Ci1 + Cp)/Ci1, 1.92 with Cp = 2.53 pF. The first cut read 1.509 at
tt. The gate capacitance sits on the gate side of the cut source, and the
loop holds that side near zero volts, so Cp carries no charge and the gain
is (Cs1 + Ci1)/Ci1 plus the wiring at the virtual ground. The check now
compares the gain with (Cs1 + Ci1)/Ci1 = 1.5, within 5 %.

The same fact makes the figure referred to the cut larger than the noise of
the amplifier referred to its intrinsic gates. A differential current
injected across M1 and M2 of the final schematic and divided by gm (device
probes of the hierarchical netlist) gives a static gain of 2.14 at tt and
2.21 at the fast corner, against 1.51 from the cut. In the clocked
integrator a slow gate noise reaches the modulator input with unity gain on
either side of Cp, because the charge on Cp changes only with the noise
itself. The cut-referred figure therefore overstates the amplifier's own
in-band noise by 1.42 at tt and 1.46 at the fast corner in the final
schematic, and by about 1.23 in the first cut.

1.20 Cp read at the wrong gate voltage
--------------------------------------

Cp was first read as the current into the gate side over the gate voltage
in the integration phase itself. The loop holds that voltage near zero, so
the ratio was dominated by the folding-node motion and read 24.8 pF at
20 Hz and 2.5 pF at 2 MHz. The Cp test now holds each virtual ground with a
bench-only 1 F capacitor, which is 1 aF in every other run, so that the gate
side sees exactly the cut source. The first cut then reads 2.53 pF, flat
within 1 % from 0.6 to 60 MHz, and the bench takes it at 1 MHz. It includes
the Miller part of the gate-drain capacitance, so it is larger than the
device cgg that the ota1 testbench prints (1.70 pF in the first cut).

1.21 Noise bandwidth integral without a limit
---------------------------------------------

Above about 150 MHz the gain from the cut source to v1 levels off near 0.62,
40 % of its low-frequency value, because the cut source drives the gate
capacitance against the on-resistance of the p2 switches. The integral of
the squared gain over its low-frequency value grew from 104 MHz (up to the
gain minimum at 350 MHz) to 230 MHz (up to 1 GHz). The bench prints the
noise bandwidth of the single pole with the same -3 dB frequency, pi/2 times
that frequency, 68.5 MHz at tt in the first cut.

1.22 ngspice refers .noise to one source at unit amplitude
----------------------------------------------------------

The cut is two sources, driven at +0.5 V and -0.5 V for the differential AC
runs. A test circuit showed that ngspice refers .noise to the named input
source alone at 1 V and ignores the AC values of every source. The bench
therefore forms the input-referred density itself, as the output noise
density over the differential gain of an AC run at the same frequencies.
The two analyses do not place their points alike (22.440 and 22.457 Hz for
the second point of a sweep from 20 Hz to 1 GHz at 20 points a decade), so
the sweep spans exactly eight decades and the gain is interpolated on a
log-log scale at the noise frequencies.

1.23 Bias lines too slow after the current sources were lengthened
------------------------------------------------------------------

With the folding sinks at 10 um and the vbp mirror at 5 um, each still fed
by a 10 uA reference, the ota1 testbench's clocked common mode at the slow
corner stood 0.77 V (MF1 and MF2 at 8 um and the same W/L) and 0.85 V (MF1
and MF2 at one eighth of the sink) from the operating point after 30 clocks,
and was still moving. cmref and vbp then carry about 25 and 30 pF, charged
through diodes that carry 10 uA. The vbp diode and the cmref replica now
carry 40 uA (four times wider), and the clocked common mode is within
3.0 mV of the operating point at the slow corner. MF1 and MF2 carry one
eighth of the sink at about the gate area of the first cut (33.75 um by
6 um), because lengthening them at the same W/L quadruples the capacitance
of cmctl. Their smaller current then lowers their noise.

1.24 First-integrator noise after three attempts
------------------------------------------------

The folding sinks, the top PMOS sources and the common-mode devices were
lengthened first and the input pair sized last, as planned. Each attempt
was run through the noise testbench on the schematic (integration phase,
referred to the cut at OTA1's input gates, audio mode). The figures in
nV/rtHz are listed below.

.. list-table::
   :header-rows: 1
   :widths: 46 9 9 9 27

   * - Attempt
     - tt
     - slow
     - fast
     - Slow-corner slew rate (ota1 testbench)
   * - First cut
     - 28.6
     - 25.9
     - 32.6
     - 40.3 V/us
   * - 1: MN1 and MN2 at 10 um, MP1 and MP2 with the vbp mirror at 5 um,
       MF1 and MF2 at one eighth of the sink, references at 40 uA
     - 22.3
     - 20.5
     - 25.3
     - 40.4 V/us
   * - 2: as 1, input pair 3200 um by 0.45 um (kept)
     - 18.6
     - 16.8
     - 21.8
     - 41.8 V/us
   * - 3: as 1, input pair 4000 um by 0.45 um
     - 18.1
     - 16.2
     - 21.5
     - 39.3 V/us

The row is met at tt and slow and missed at the fast corner. At the fast
corner in attempt 2 the input pair's 1/f noise gives 17.8 nV/rtHz of the
21.8, the current sources 9.6, the switches 7.6 (mostly the leakage shot
noise of their junctions at the virtual grounds) and the amplifier's
thermal noise 4.7. The pair's figure no longer falls with its area, because
the cut-referred figure carries the factor 1 + Cp/(Cs1 + Ci1) of note 1.19.
From 1440 to 2880 um^2 of gate per device the pair's figure fell by only
10 %, and the whole figure has a shallow minimum of 21.5 near 1800 um^2,
which costs slew rate. Ten percent more current in the tail, the sinks and
the cascodes moved the fast-corner figure by less than 0.2 %.

Attempt 2 is kept. Over the three corners and both modes its ota1 rows read
at least 81.4 dB of gain, 71.0 degrees of phase margin and 79.6 degrees of
common-mode phase margin, and it draws 4.53 mW in the audio mode at tt.
Referred to the intrinsic gates, its amplifier noise would be about
14 nV/rtHz at the fast corner, but the row is defined at the cut and stays
unmet there.

1.25 Referral gain set by one bit of the window
-----------------------------------------------

The first full referral run at tt read bitstream means of 0.25781 with
0.3 V at the cut and 0.24219 with 0.3 V at the input, a ratio of 1.0645
against the 5 % of the row. Each mean is one bit of 256 away from 0.25, and
one bit is 3.1 % of the mean. The first integrator's state at the two ends
of the window decides that bit: the ideal loop at 0.3 V reads 0.2578 or
0.2422 over clocks 33 to 288 depending only on its starting state. Because
v1[n+1] = v1[n] + (x - y vfs)/2, the referral bench now adds
2 (v1 after clock 288 - v1 before clock 33)/(256 vfs) to each mean, read in
the middle of p1, which gives the equivalent input exactly for the ideal
loop. A 64-clock trial then read a raw ratio of 1.67 and a corrected gain
of 1.013, and the full run at tt, with the same raw means as before, reads
1.011. The raw means and their ratio are printed beside the gain.

1.26 Modulator transients that stop with the new ota1
-----------------------------------------------------

With the kept ota1 (note 1.24), two of the eight whole-modulator runs made
for this change stopped with "timestep too small" at node vdd, the
signature of the stops in note 1.16: the dc bench at tt in the listening
mode at the rising clock edge of clock 85, and the start-up bench at the
slow corner in the listening mode during the supply ramp (0.23 us). The
same dc run with the first-cut ota1 finished (mean error 0, 1.14 mW). A
copy of the start-up run with the maximum time step at tclk/100 in place of
tclk/25 finished and read 6 clocks, and a copy of the dc run with the same
step finished with a mean error of 0 and 1.19 mW. The stops are therefore in
the solver, not in the circuit, and the harness now limits the step to
3.9 ns in both modes (note 1.29).

1.27 Transient stops traced to NaN after a Newton failure
---------------------------------------------------------

With ngspice's debug output (``set ngdebug``) each stopped transient shows
every node voltage as NaN on the first retry after a failed Newton
iteration, and on every shorter retry after it. ngspice evaluates OSDI
models at its previous iterate, which after a failed attempt is that
attempt's last one (read in ngspice's OSDI source, not tested further), so
once one evaluation returns NaN no retry recovers and the step is cut to
5e-21 s. The node named
in "trouble with node" is only the first node of the list (vdd, or ibias when
vdd was fed directly). The stops fell where a slow ramp of the clock
generator crossed the next gate's threshold, 3.6 ns after clk fell in the
first cut (the gap ramp, so p1e and platch switched together) and 6 to 7 ns
after clk rose in later versions, after the step had grown to 0.2 to 0.8 ns
on the ramp. None of the following removed them in short profiling runs: a
1 mOhm or 5 Ohm supply resistor, 10 pF or 100 pF on vdd, a directly driven
vdd, gmin, rshunt, itl4 = 30 and 100, abstol, vntol, chgtol, xmu, reltol
1e-2 and 1e-4, the model's GIDL, impact-ionisation, gate-current and
junction switches turned off in a local copy of the models, ideal capacitors
in place of the cap_cmim cells, and 5 to 20 fF on the floating stack nodes.
No DC bias of single transistors up to 1e6 V gave NaN. The device that first
returns NaN was not found.

1.28 Clock generator with slow ramps
------------------------------------

Each delay of the first clock generator was one weak inverter (0.5 um wide,
0.7 to 1 um long) into a MIM capacitor, with edges of several ns. A version
with falling ramps only (weak NMOS, strong PMOS reset) still stopped at
clocks 1 to 23 at every corner. With the same capacitors driven by 2 um
NMOS, so that the edges were near 1 ns, 60-clock runs finished at tt, slow
and fast in both modes, but the gap fell to 0.9 ns at ff, 3.6 V, -20 C. Each
delay is now a chain of three equal inverters (2 um NMOS, 5 um PMOS) into
200 fF (lead) or 450 fF (gap), which gives a 2.56 ns gap and 1.26 ns lead
there and a 5.6 ns dead time at ss, 3.0 V, 85 C, at the cost of 8 more
transistors and 0.15 mW.

1.29 Leaner network, more frequent stops
----------------------------------------

After the single refresh bank, the NMOS shorts and the merged top-plate
switches (214 transistors in place of 264), the trapezoidal transient at the
default trtol stopped in 11 of 12 runs of 288 clocks at tt and slow, and the
gear retry in 4 of 4 at slow. At trtol = 2, 60-clock runs finished at tt and
slow in both modes with trapezoidal and with gear integration, trapezoidal
in 1,650 to 2,100 Newton iterations a clock against 2,800 for gear. The
modulator benches now run trapezoidal at trtol = 2 with KLU and a 3.9 ns
step limit. In a full run of the dc and start-up benches at every corner
with mismatch, 25 of 26 runs finished (12 to 16 minutes of wall time a dc
run, eleven runs sharing eight cores) and one fast listening sample stopped
at 23.5 us. A
stopped run is not repeated with other settings, because signoff voids any
run whose log carries an ngspice error, so such a sample stays open. In the CI run
that followed, all 20 dc runs, the 6 start-up runs and both referral runs
finished. The listening-mode stops of note 1.26 are covered by the same
step limit.

1.30 Pair shorts that let the common mode drift
-----------------------------------------------

integ2's bottom plates and the summer's bottom plates were reset by one NMOS
between the two sides. Nothing then returned their common mode to vcm, and
the channel charge of each short moved it a little every clock. After 100
clocks ota2's virtual grounds sat 0.23 to 0.37 V above vcm and the
comparator's inputs 0.25 to 0.39 V below it at the decision, over the three
corners in the audio mode. Each bottom plate now goes to vcm through its own
4 um NMOS (four more transistors). A 100-clock run at tt in the audio mode
then reads ota2's virtual-ground common mode 22 mV above vcm and the summer
top plates 21 mV below it at the decision, the same at clocks 30, 60 and 99,
with 4.70 mW.

1.31 Generated devices overwritten between layout scripts
---------------------------------------------------------

The three layout scripts first ran in one folder, each writing its cells
with ``writeall``. The kit's generator names a device cell by a hash, and a
later script rewrote cells of an earlier one, so Magic found format errors
and timestamp mismatches when integ1 read them back, and could not write
the GDS. Each script now draws in a folder of its own and writes GDS, and
integ1.tcl reads the two GDS files.

1.32 Ports lost on the way to the extracted netlist
---------------------------------------------------

Port indices given by ``port make N`` in integ1 collided with the indices
of the subcells' ports, so nine ports were left as plain labels, and the
phase ports of the network were first extended on Metal4 over Metal3 pins
with no via. integ1's ports are now made without an index on the pins' own
layers, and the extraction script puts them in the schematic's order and
fails unless the set equals the schematic's.

1.33 Inner-net label off its track
----------------------------------

The labels that name vgp, vgn, cmctl and cmref in the extracted netlist
were placed on the cell's axis, where the tracks of those nets do not run.
Each label made a net of its own, and the real nets took names from inside
the OTA. The labels now sit at the middle of each net's track.

1.34 Junction area of a net crossing cells given to one device
--------------------------------------------------------------

A hierarchical extraction with ``ext2spice hierarchy off`` gave the N-side
nswitch8 a source area of 202 um^2 and 245 um of perimeter on vgn, against
0.38 um^2 on the P side. The ota1 bench's swing check then read -0.54 V
against -0.45 V in both modes at tt. integ1 is now flattened before it is
extracted, which gives each terminal its own diffusion, and the check reads
-0.450 V.

1.35 Metal3 notch in the channel
--------------------------------

Where a net's OTA pin and network pin lie within a micron of each other,
the two Metal3 verticals met the track 0.2 um apart, a notch under the
0.21 um of M3.b (two errors in the kit's deck). The gap is now filled on
Metal3 at the track.

1.36 Cp test without an operating point on the extracted integ1
---------------------------------------------------------------

Every operating point of the static noise bench falls back on a transient
operating point, because Newton from zero meets NaN in the kit's models on
nodes that see only gates, capacitors and 1 Tohm. With the extracted integ1
at the fast corner the fallback failed once the 1 F holding capacitors were
on (the same with one capacitor between the two virtual grounds). Without
the hold the two sides read 5.5 and 4.4 pF at fast and 8.2 and 3.6 pF at
slow, so the hold stays. The Cp test now runs as a second deck on the same
circuit, started by .nodeset cards from that circuit's own operating point,
and reads 5.26 and 5.27 pF at fast. Setting the nodesets in the main deck
instead made the 1e15 ohm pass converge to a point 7 % away in gain.

1.37 Wiring on the network side of the cut
------------------------------------------

The noise bench checks the low-frequency gain from the cut to v1 against
(Cs1 + Ci1)/Ci1 = 1.5 within 5 %. The extracted vgp and vgn carry 0.46 pF
of wiring each, mostly the pair's gate lines over its own well (0.21 pF to
the tail) and the fold nodes, and the gain read 1.576 at tt, 5.05 % high.
The expected gain now includes that wiring, summed from the capacitor cards
of the cut netlist, and is 1.575 on the extraction and 1.5 on the
schematic.

1.38 Slower common-mode settling with the extracted cmctl
---------------------------------------------------------

The extracted cmctl carries 145 fF against the 5 fF estimate, which slows
the switched-capacitor common-mode loop. The ota1 bench's clocked common
mode then still moved 1.17 mV over its last ten clocks at the fast corner
against its 1 mV check. The bench now runs 50 clocks before the DAC step
in place of 30, and reads at most 0.07 mV of drift at every corner.

1.39 Layout rules met in the generated devices
----------------------------------------------

With gate vias on, the kit's Magic generator puts the gate Metal2 0.15 um
from the source and drain Metal2 of the 3.3 V devices, which fails M2.b.
The network's switches are drawn with gate vias off and gates taken out on
Metal1. The latch-up rule LU.b needs a substrate or well tie within 20 um
of each active, so the OTA's pair and tail use 25 um fingers in place of
50 um (128 fingers a side in place of 64), with the same total width.

1.40 Looser reltol in the modulator transients
----------------------------------------------

A 24-clock profile of the dc bench at tt in the audio mode took 53 s of CPU
with the extracted integ1 against 52 s with the schematic, and 39 s at
reltol = 2e-3 in place of 1e-3 (13,700 and 9,700 time points). With 2e-3 the
288-clock listening-mode runs stopped with "timestep too small" at the
supply node at tt (19.2 us) and at fast (103 us), while the audio-mode runs
finished. The harness stays at reltol = 1e-3. A longer step limit (a 15th
of the audio clock) stopped the audio run at tt after 1.9 us.

1.41 CPU time of a whole-modulator run on a core of its own
-----------------------------------------------------------

The dc runs of the CI run on b1d3304 took 11.2 to 12.9 minutes of wall time
with eight runs on eight cores. Two 288-clock dc runs at tt, each pinned to
a core of its own, took 751.7 s (audio) and 840.8 s (listening) of CPU, so
the wall times of CI are close to CPU times and CI needs about 320 CPU
minutes in all. In a 24-clock run three quarters of the 390 time points a
clock fall in the 12 ns after each edge of clk, where the clock generator's
delay chains, the switches and the comparator move. trtol = 3 and 4 cut the
Newton iterations of that profile by 14 and 24 %, too little to bring CI
within 120 minutes on two cores, and their effect on the stops was not
tried over full runs.

1.42 trtol = 4 in the modulator transients
------------------------------------------

trtol = 3.5 had stopped a listening-mode run at clock 247 on the first
clock generator (note 1.4). On the present circuit with the extracted
integ1, the six nominal dc runs (tt, slow and fast, both modes) all
finished 288 clocks at trtol = 4, in 8.7 to 10.1 minutes of wall time with
six runs on eight cores, against 11.2 to 12.9 at trtol = 2 in CI. The mean
errors were 0 except 0.0078 (one bit in 256) at tt in the audio mode,
where trtol = 2 gave 0, and the power at tt moved by less than 0.1 %. In
the CI run on 892f27e, the second mismatch sample at the slow corner in the
listening mode then stopped with "timestep too small" at the supply node
at 1.6 us, so the harness went back to trtol = 2.

1.43 integ1_step without a mode at the crossings
------------------------------------------------

The first crossings run with integ1_step listed among the benches of the
crossings configuration gave no row for it, so signoff set no speed and
ngspice stopped on the undefined parameter at every crossing. The row was
added to the crossings configuration, with the audio mode as in
signoff/integ1.toml, and the bench met it at all six crossings.

1.44 Operating point of the gain deck
-------------------------------------

The first gain deck for the model held both integrators in the hold phase,
set their outputs through linear controlled sources in series with
bench-only 1 Gohm paths, kept 1 Tohm at the summer's top plates, and swept
the source in a DC analysis with reltol = 1e-9. No operating-point method
converged, the transient one included. Three changes were needed, each
found by removing one element at a time at tt. The summer's top plates
now return to vcm through 1 Gohm, the controlled sources are behavioural
ones, and the deck uses the integration phase of the noise bench. The DC
sweep at tight tolerances still failed at its first point, so the deck
reads each OTA's small-signal gain by an AC analysis at 1 mHz at thirteen
output levels, at the default tolerances. It takes 6 s at tt.

1.45 Tcl reads nan as a number
------------------------------

``string is double`` accepts ``nan`` and ``inf``, so a NaN from ngspice
would have passed the checks of the model's file readers and gone into the
loop. Every number the model bench reads goes through ``model::finite``,
and a test plants a ``nan`` in the gain file.

1.46 Input-dependent error read as slewing
------------------------------------------

The first settling fit took three DAC steps and fitted their transferred
share as settle - slew d^2. At tt in the listening mode, where p2 is four
times longer and nothing slews, it found slew = 8e-4 per V^2, and the model
turned that into an HD3 near -88 dBc (88.1 dB at tt listening, 86.1 dB at
the slow corner in the audio mode). The error of each step against b1 (x -
vfs) was linear in x to within 2 % of its range, which is an offset and a
gain error and causes no distortion. The deck now takes five steps and the
fit is d + c0 + c1 d + c3 d^3, with the offset c0 printed apart. The same
runs then read 97.3 and 94.4 dB. At the slow corner the largest step still
falls short of the line through the others by 0.1 mV, which the fit keeps
as slew = 3e-4 per V^2.

1.47 Run-to-run spread of the model's settling figures
------------------------------------------------------

Three runs of the model bench at tt in the audio mode on the same code
(the CI runs on 007dd79 and 815d33a and one run outside CI on the code of f265221)
read the five integ1 steps the same to within 6 uV, from identical decks.
That spread moved the fitted slew between -1.6e-5 and -4e-6 per V^2 and
the model's SNDR between 95.8 and 96.3 dB, because the loop's pattern
changes with any parameter. The transistor runs show the same kind of
spread: dc_tt at tt in the audio mode read 0 in the first of those CI runs
and 0.0078 (one bit in 256) in the second, and agree followed it. The
spread is far inside the rows' margins, and its source in ngspice is not
found. The README and the datasheet quote the CI run on 815d33a.

1.48 Source of the run-to-run spread: the order of the extracted capacitors
-----------------------------------------------------------------------------

The run folders of the CI runs on 007dd79 and 815d33a hold the same deck
(run.sp) at each corner and the same GDS but for its time stamps, and their
cells.spice differed only in the order of integ1's capacitors (395 of 436
cards moved): sorted, the two lists were equal, value for value. Two runs of
layout/extract.tcl on one GDS gave two orders again, so Magic's ext2spice
writes its capacitors in an order that changes from run to run. A deck run
twice in one folder, or in two folders, gave the same bits and time points,
so ngspice itself repeats; the order of the cards changes its rounding, and
a 288-clock transient grows that into the 6 uV of note 1.47 and a bit of
difference in a dc mean. A run that stops with "timestep too small" (notes
1.27 and 1.42) can also stop in one order and not in another. The
extraction now sorts the capacitor cards by their nets and value and
numbers them again (scripts/caporder.tcl, tests/caporder.test), and two
extractions of one GDS now give the same netlist, byte for byte. A CI run
on ac4cc9c, before this change, ended SIGNOFF FAIL on the spec check; the
part of its log that was kept does not name the failing item, so this
cause fits that failure but is not shown to be it. The CI runs on 20f6835
and 6242b3e, after the change, gave the same values for both
configurations, byte for byte.

1.49 Slow settling of integ1 at ss, 3.0 V, 85 C
------------------------------------------------

The model bench was run at the six crossings outside CI (`make crossings
CROSSING_BENCHES=model CROSSING_OUT=crossing_model JOBS=1` on the code of
20f6835 with the model bench added to the crossings configuration; files
runs/crossing_model_*.txt). Ten of its twelve runs gave 93.3 to 98.1 dB.
At ss, 3.0 V, 85 C in the audio mode it read 80.2 dB against the 86 of
sndr_audio: the settling and slew term was 1.66e-9 V^2 against 3.0e-11 at
the slow corner, from SLEW = 2.1e-3 per V^2 in the step fit against 3e-4.
A copy of the bench's step deck at that corner, and at the three corners of
the CI run on 20f6835, was run once with v1 written out for the largest and
the smallest step. Read between 25 and 30 ns after p2 rises, v1 settles with
a time constant of 6.9 ns at ss, 3.0 V, 85 C, 5.0 ns at the slow corner
(ss, 3.0 V, -20 C), 4.0 ns at tt and 3.5 to 3.9 ns at fast, and 40 ns into
p2 the largest step is still 5.9 mV from its final value at ss, 3.0 V,
85 C against 1.1 mV at the slow corner. OTA1 runs on the fixed 10 uA of
ibias, so its slew rate holds over temperature while its gm falls with the
mobility, and the specification's slow corner, which is cold, does not
show it. The step deck also uses bench phases with a 3 ns gap, where the
clock generator's dead time is 5.6 ns at that corner, so the circuit has
less time than the model was given. Not mended: the remedy is an OTA1 bias
that rises with temperature (a constant-gm reference in place of the fixed
current) or a larger share of the period for p2, and either changes the
drawn integ1 or the clock generator's timing. It is listed in
signoff/pending as crossing_settling_hot.

1.50 Power-deck stops at two crossings
--------------------------------------

In the same crossings run the model bench's 24-clock power deck
(benches/model_power.sp) stopped with "timestep too small" at node vdd at
ff, 3.6 V, -20 C in the audio mode (2.96 us) and at ff, 3.0 V, 85 C in the
listening mode (4.72 us), each just after a rising edge of clk, and the
model bench then printed no SNDR. Both stops repeated in a second run of
the same decks. Copies of the first deck with the step limit halved, with
trtol = 1, with gear integration, with reltol = 1e-4 or with Sparse in place
of KLU all finished, in 75 to 156 s of wall time with eight runs on eight
cores, where the unchanged deck took 52 s to reach its stop at 2.96 of
3.57 us; gmin = 1e-10 and itl4 = 50 stopped at the same time. In the second deck Sparse
stopped at 2.76 us, and Sparse with reltol = 2e-3 or with trtol = 4
finished. No setting is therefore free of stops; each moves the trajectory
away from or onto a Newton failure of the kind in note 1.27. The harness is
left as it is, and the two runs are listed in signoff/pending as
crossing_model_stops.

1.51 Steps that missed an end of the swing
------------------------------------------

The step deck of the model bench runs integ1 from the supply ramp, and its
schedule first assumed v1 = 0 at clock 1. The supply ramp runs in p2, where
the comparator's default bit puts the DAC at +1 before clock 1, so v1 took
a step of about -0.6 V first. At tt the steps then started from -0.58 V,
and v1 ran to -1.48 V. A first warm-up clock with x = 0 and y = -1 took
that step back at tt (v1 within 12 mV of 0 after the warm-up), but at ss,
3.0 V, 85 C v1 was -133 to -137 mV after it, because the ramp's step
differs between corners, and the steps started from -1.006 and +0.764 V.
The step reader then stopped the model bench, as it must when the largest
steps do not start from both ends of the swing. An integrator keeps such
an offset, so no fixed schedule removes it. The sampling deck, which runs
first with the same warm-up, now writes v1 after the warm-up, and the step
schedule opens with a clock whose x takes v1 to 0, found with the sampled
error fitted by the sampling deck. The same corner then gave v1 = -2 mV
after the opening clock and steps from +0.866 and -0.903 V.

1.52 Feedthrough and a DAC level term read as slew
--------------------------------------------------

The first fit of the step deck at tt took the change of v1 against the
step d alone, and gave SLEW = -4.0e-4 per V^2 with a residual of 137 uV
rms, where the bench phases of the earlier deck had given -9e-6. With those
parameters the model read 90.6 dB at tt (95.2 dB with the earlier ones).
The residual followed the change of x from the clock of each step to the
next, at -1.8e-4 of it. The next clock's x changes while the input
switches are open, so it cannot alter the charge transferred in p2: v1
read at the fall of p1e carries a share of that clock's x, coupled through
the summer's top plates. The residual also held a term in y of +89 uV,
which a polynomial of d cannot hold because y = -sign(d). Both are linear
for the loop, and both are now fitted beside the polynomial and left out
of the model. The residual fell to 33 uV rms and SLEW became +3.1e-4 per
V^2, within about 6e-5 from the fit's own scatter, and the model read
92.0 dB at tt.

1.53 Comparisons in ngspice's control language
----------------------------------------------

In the first loop decks a comparison written with > in a let or an if line
was taken by ngspice as an output redirection: it wrote a file named
"half)" and reported "ambiguous output redirect", and the DAC levels were
never set. The decks now compare with gt and eq. The log check of the
command benches caught the run, because ngspice itself went on to the end.

1.54 Noise bandwidth of the virtual-ground referral
---------------------------------------------------

With the noise row referred at the virtual grounds, the p2 noise bandwidth
was first taken from the AC transfer of a drain current of the input pair
to the differential virtual ground. On the extracted integ1 at tt its
corner read 177 MHz (278 MHz as a single pole), against 47.9 MHz for the
gain from the cut to v1, so the model's folded OTA term would have stayed
about where the cut had put it. Cs1 holds the voltage of its top plate when
p2e opens, and the p2e switch filters the virtual grounds on the way there,
so that voltage is what the loop samples. The bench now reads the same
transfer at the Cs1 top plates, found beyond the p2e switches by
connectivity and read through a bench probe.

Its corner is 57.2 MHz at tt, but the transfer keeps a shelf at 50 to 70 %
of its low-frequency value up to about 110 MHz, so a single pole from the
corner gave 89.8 MHz at tt and 46.7 MHz at slow_hot where the integral of
the squared transfer gives 101.4 and 72.6 MHz. The bench therefore takes
the integral, over the sweep and beyond 2 GHz as the power law of the
sweep's last decade. A first guard that required the transfer to end the
sweep below 3 % of its low-frequency value withheld the figures of the
schematic integ1 (3.9 %), whose tail beyond 2 GHz is only 2.3 % of its
123 MHz. The figures are now withheld when the squared transfer falls no
faster than 1/f in that decade, when the tail is more than a tenth of the
whole, or when the transfer at the top plates differs from that at the
virtual grounds by more than 5 % at 20 Hz.

1.55 Model runs that repeated each other
----------------------------------------

The first pooled SNDR of the model took eight runs with seeds 1 to 8 and
start phases spread over a whole period of the sine. With the capacitor
ratios alone (no noise, so the seed does nothing) runs 1 and 5, 2 and 6,
and so on read the same in-band noise to every digit, because a sine
started half a period later is the same record with the opposite sign.
Only four of the eight runs were distinct. The start phases are now spread
over half a period.

1.56 Contributions that read below zero on a dithered base
----------------------------------------------------------

Each contribution is the mean, over eight runs with the same seeds and
start phases, of the in-band noise with the effect less that of the base
without it. In a trial with the parameters of
tests/cases/sweep_parameters.txt (65,536 clocks, audio band), effects of
under about 5e-12 V^2 still read below zero in the mean:
the integrator gains and their fall -7e-12 V^2 on a base of the kT/C and
OTA noise, -3.5e-12 V^2 on a base with a dither of 0.1 V rms at the
comparator input, and +1.4e-12 V^2 with 0.3 V rms. With the same noise
draws the two loops still part after their first differing bit, so the
quantization noise of the pair does not cancel, and each run's in-band
noise moves by about 6e-12 V^2 with the pattern. The bench therefore uses
a dither of 0.3 V rms (a quarter of vfs) and prints each contribution
with the standard error of its mean, so that a value within its error of
zero reads as no measurable effect. The full model's SNDR carries no
dither.

1.57 States printed to six digits
---------------------------------

The first record of the dc bench's integrator states used echo, which
prints six significant digits, so v1 near 0.8 V came out to 1 uV where the
one-step residual is tens of microvolts. The states are now kept in
vectors and written by wrdata, whose values carry the seven digits of the
measure results.

1.58 States read inside the kick of the top-plate switches
----------------------------------------------------------

The agreement bench at the fast corner in the listening mode read a
one-step residual of 135 uV rms against 87, where the clocks before clock
225 gave about 40 uV. Each large residual came as a pair of opposite sign
in two clocks, so a single reading of v1 was off by about 0.6 mV, not the
charge moved. The states were read at the time that a measure found for
the fall of p1e through half the supply. Once the top-plate switches open,
v1 moves by about 4 mV a ns, and a measured time keeps seven digits, which
is 0.1 ns after 100 us. The dc bench and the loop decks of the model now
read every state where p1e starts to fall (90 % of the supply), where v1
moves by less than 10 uV in 0.1 ns, and find the value at that crossing
directly rather than at a measured time.

1.59 Phase drivers on a single slow ramp
----------------------------------------

The first redesign of the clock generator delayed each phase with one weak
inverter into a MIM capacitor (a ramp of about 3 ns at tt) and let that
node drive the NOR gates of the early-phase drivers directly. Copies of the
dc deck of 24 clocks at ngspice's default trtol and a 7.8125 ns step limit
stopped after 1 to 15 clocks at tt, slow, ss 3.0 V 85 C and fast. At each
stop the step had grown to 0.5 to 0.7 ns along the ramp, and the driver,
platch, the comparator and the next delay stage all switched within one
step. A heavier gate after a slow ramp does not help, because the step
control of ngspice does not shrink the step on a straight ramp; the gate
switches inside a step of about half the ramp's length whatever its load.
The delays were rebuilt as in notes 1.60 to 1.62.

1.60 Comparator reset inside a long time step
---------------------------------------------

platch fell one inverter after p1e rose at the end of the gap, so the
StrongARM was reset inside the same long step. In a deck of the clock
generator and the comparator alone, with the modulator's phase-line loads,
the comparator input changed every clock (0.5 to 300 mV) and both clock
edges moved at random by up to 2 ns, the first clock generator stopped in
6 of 9 runs of 150 clocks, each time as the comparator was reset. The same
runs without the comparator finished. platch now falls through a 0.5/2 um
NMOS into 20 fF, over about 1 ns, and still rises through a 4 um PMOS as
p1e falls. With that change alone the first clock generator finished 7 of
8 such runs.

1.61 Stack order at a slow input
--------------------------------

A slow MIM node driving the transistor next to the output of a NAND gate,
followed by a line driver, a NOR gate and a second driver, stopped in 4 of
6 runs of 200 jittered clocks at a 7.8125 ns step limit. With the slow
input on the transistor at the foot of the stack, or with 5 fF on the stack
node, all 6 runs finished, and a chain of inverters alone finished as
well. In the clock generator every request and driver gate takes its slow
input at the foot of the NMOS stack, and each stack node carries a 5 fF
estimate.

1.62 One long ramp for each gap
-------------------------------

With one weak stage for each gap, the last ramp before the next phase
starts is 3 to 5 ns long, the step reaches 0.5 to 0.7 ns on it, and the
start of p2, with the drivers, p2d, the DAC gating and the next delay
stage, falls into one or two steps. That version stopped in 3 of 9 runs of
the deck of note 1.60. Each gap is now two stages, a weak pull-down into
140 fF and a weak pull-up into 140 fF, so the last ramp is about half as
long. Those versions stopped in 0 to 7 of 12 runs, and the spread between
versions that differ only in sizes is as wide as the difference between
designs, so the number of stops is a statistic and not a property that one
run shows.

1.63 Comparator decision inside a long time step
------------------------------------------------

The StrongARM regenerates with a time constant of about 35 ps at tt. At the
default trtol the step during a decision is 45 to 115 ps (median 50 to
75 ps at tt, slow and ss 3.0 V 85 C), with the first and the new clock
generator alike, because its 2 fF nodes hold less charge than chgtol and
the truncation-error control does not see the regeneration until it is
nearly over. A 288-clock tt copy stopped at clock 166 as the latch
regenerated from an input of a few mV. chgtol = 1e-15 held the step down
but took 38 % more Newton iterations (1e-16: 81 %). Not mended: the step
during a decision is set by the comparator's own nodes, not by its clock.

1.64 Whole-modulator runs that stop at ngspice's default trtol
--------------------------------------------------------------

The harness now runs the default trtol with a 7.8125 ns step limit in both
modes, and the clock generator of notes 1.59 to 1.62. A sign-off run's deck
holds the configuration's options (gear, reltol = 1e-4) first and the
harness's own after them, and the log of a copy of that deck shows
trapezoidal integration, reltol = 1e-3 and trtol = 7 in force. Each
run still stops with "timestep too small" at node vdd after the Newton
failure of note 1.27, at the places of notes 1.62 and 1.63, in quiet parts
of the listening mode at the first step after a rising clock edge, and in
the first clock after the supply ramp. The nominal dc runs at three step
limits stopped at the times below (µs after the start of the ramp); a
finished run shows its wall time with three runs on eight shared cores.

==========================  ================  ================  ================
dc run                      7.8125 ns         3.90625 ns        1.953125 ns
==========================  ================  ================  ================
tt, audio                   finished, 214 s   not run           not run
slow, audio                 4.62              7.60              14.54
ss 3.0 V 85 C, audio        1.21              finished, 279 s   finished, 268 s
fast, audio                 2.08              1.30              finished, 251 s
tt, listening               23.28             finished, 296 s   finished, 368 s
slow, listening             89.49             finished, 337 s   33.63
ss 3.0 V 85 C, listening    2.38              73.28             finished, 384 s
fast, listening             33.23             34.21             finished, 386 s
==========================  ================  ================  ================

The slow corner in the audio mode stops at every one of the three, and no
step limit finishes every case, because each limit moves the trajectory
onto or away from a failure. At 7.8125 ns, 11 of the 18 mismatch samples
of dc_tracking finished (mean errors 0 to 0.0078): tt audio sample 1
stopped at 9.85 µs, slow audio samples 2 and 3 at 18.44 and 21.32 µs, fast
audio sample 3 at 2.57 µs, slow listening samples 2 and 3 at 8.82 and
82.85 µs, and fast listening sample 3 at 11.36 µs. The start-up bench
repeats the dc deck's first 64 clocks, so it stops where the dc run does
and finished 3 of 8 runs (tt audio and slow listening after 10 clocks,
fast listening after 9).

Twelve 96-clock copies at the four corners with mismatch draws give the
rate. The first clock generator stopped in 7 of 12, the present one in 2
of 12 at 7.8125 ns and 3 of 12 at 3.90625 ns, and the present one at
trtol = 2 finished all 12, at 1,300 to 1,380 Newton iterations a clock
against 770 to 970 at the default trtol. Not mended: the failure is the
OSDI retry of note 1.27, and with the default trtol every run of CI is not
seen to finish.

1.65 CPU time of the whole-modulator runs
-----------------------------------------

The clock generator holds 46 transistors in place of 70, so the modulator
holds 199. A 24-clock copy of the tt dc deck in the audio mode (rusage at
the end, outside the judged deck) took 20,141 Newton iterations, 3,500
accepted and 1,101 rejected time points and 18.1 s of CPU, against 29,027,
4,992, 1,710 and 29.7 s for the first clock generator with the same
options. In the listening mode it took 22,186, 4,331, 1,076 and 20.5 s.
The full tt audio run took 222,638 iterations (773 a clock), 135 accepted
and 44 rejected points a clock, and 260 s of CPU with two other runs and
other work on the machine, where the same deck in the sign-off run took
214 s of wall time. CPU time a Newton iteration moved between 0.86 and
1.17 ms with the load of the shared cores. The runs of note 1.64 give the
rest:

=========================  =========  ===============  ==================
Run, 288 clocks            Mode       Time             Iterations a clock
=========================  =========  ===============  ==================
tt, nominal                audio      214 to 260 s     773
tt, samples 2 and 3        audio      241, 247 s
slow, sample 1             audio      259 s
fast, samples 1 and 2      audio      225, 230 s
tt, samples 1 to 3         listening  249 to 274 s
slow, sample 1             listening  288 s
fast, samples 1 and 2      listening  224, 236 s
=========================  =========  ===============  ==================

The 96-clock copies of note 1.64 took 60 to 80 s of CPU (770 to 970
iterations and 132 to 176 accepted points a clock), so a run of 288 clocks
costs 180 s (fast, audio) to 240 s (slow, listening) on a lightly loaded
core. The power at tt is 4.42 mW in the audio mode and 1.13 to 1.17 mW in
the listening mode (samples), against 4.74 and 1.24 mW with the first
clock generator.

1.67 Sampled error fitted over full scale
-----------------------------------------

The model fitted Cs1's sampled error after each DAC level as one cubic over
the sampling deck's whole +-vfs. At the slow corner the error after the
opposite level rises steeply toward full scale (5.4 mV at x = 0.6 V,
12.6 mV at 1.2 V), which that cubic cannot follow, so the two fits left a
false cubic term in the static error that the loop sees within the -6 dBFS
rows' +-0.6 V, and sndr_audio read 79.0 dB there in the CI run on 0c2fd01.
Fix: each run fits the cubic over its own inputs (``tests/model.test``,
model-sampling-steep); the CI run on 974d573 reads 87.8 dB at the slow
corner (model, extracted integ1).

1.68 Sampling deck tolerance at the slow corner
-----------------------------------------------

Run outside CI at the slow corner in the audio mode, on the netlist and
parameters of the CI run on 974d573, the sampling deck with reltol = 1e-5
read Cs1's sampled errors about 7 % larger than with the harness's 1e-3
(2.27 against 2.08 mV at x = 0 after y = +1), and its table then gave the
model 91.96 dB with the cubic over +-0.6 V. The table also carries a
dependence on v1 of about -3.3e-4 V/V, which a cubic in x cannot hold.
Cause: the harness's reltol, chosen for the cost of the 288-clock runs
(design notes 1.4 and 1.40), also bounds the accuracy of the sampled
voltage. Not mended: a tighter tolerance costs the sampling deck about five
times its CPU time, and the model's sampled error would need a term in v1;
design review case C10 gives the figure of the table interpolated linearly.
