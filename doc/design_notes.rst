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

1.4 Whole-modulator transient too slow
--------------------------------------

With gear integration and reltol = 1e-4 the dc bench took about 30 CPU
minutes for 288 clocks at the typical corner, five times the plan's budget.
Trapezoidal integration at reltol = 1e-3 needs 65,000 Newton iterations for
60 clocks against 112,000 with gear, and a bypass capacitor on the bench
supply or a larger iteration limit changed nothing. The whole-modulator
benches now use trapezoidal integration at reltol = 1e-3, and their result
was compared with a gear run of the same deck (section 2).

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
