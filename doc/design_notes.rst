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
cause is the same as in note 1.4 and is not found yet, so the row stays
pending.
